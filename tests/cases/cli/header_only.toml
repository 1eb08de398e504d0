# The head of an amplifier description, without its tables
name = "cli_header"
kit = "ihp-sg13g2"
port_impedance = 50.0
