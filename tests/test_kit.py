# Kit facts against the kit's own files

import re

import pytest

from wittaper import kit

SOURCE = re.compile(r"<name>([A-Za-z0-9]+)\.([A-Za-z0-9]+)</name>.*?<source>(\d+)/(\d+)", re.DOTALL)

# Purposes the project draws, named as the kit's layer table names them
USED = [(name, "drawing") for name in kit.LAYERS if name != "TEXT"] + [("TEXT", "drawing")] + \
    [(name, "nofill") for name in kit.NOFILL_LAYERS] + \
    [("IND", "pin"), ("IND", "text"), ("PWell", "block"), ("Metal1", "pin"), ("Metal2", "pin"),
     ("Metal5", "pin"), ("TopMetal1", "pin"), ("TopMetal2", "pin"), ("Metal1", "text"), ("TopMetal2", "text")]


def table(text):
    """(name, purpose) to (layer, datatype) from the kit's layer properties file."""
    found = {}
    for entry in text.split("<properties>")[1:]:
        match = SOURCE.search(entry)
        if match:
            found[(match[1], match[2])] = (int(match[3]), int(match[4]))
    if not found:
        raise ValueError("no layer entries in the layer table")
    return found


@pytest.fixture(scope="module")
def layers():
    return table(kit.layer_table().read_text())


@pytest.mark.parametrize("name, purpose", USED, ids=[f"{name}.{purpose}" for name, purpose in USED])
def test_layer_matches_the_kit_table(layers, name, purpose):
    print(f"{name}.{purpose}: {kit.layer(name, purpose)} against {layers.get((name, purpose))}")
    assert layers[(name, purpose)] == kit.layer(name, purpose)


def test_garbled_table_fails():
    with pytest.raises(ValueError, match="no layer entries"):
        table("<layer-properties><properties><name>Metal1</properties></layer-properties>")
