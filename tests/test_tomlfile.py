# TOML opener

import pytest

from wittaper import tomlfile


class Refused(ValueError):
    pass


def test_tables_are_read(tmp_path):
    path = tmp_path / "good.toml"
    path.write_text("[corner]\nname = \"tt\"\n")
    assert tomlfile.load(path, Refused, "a limits file") == {"corner": {"name": "tt"}}


@pytest.mark.parametrize("content, message", [(None, "missing.toml: no such file; run generate"),
                                              ("folder", "is a folder, not a limits file"),
                                              (b"\xc7\x00\xff", "not a text file, so not a limits file"),
                                              ("[corner\n", "not TOML"),
                                              ("", None)])
def test_each_failure_names_the_file(tmp_path, content, message):
    path = tmp_path / "missing.toml"
    if content == "folder":
        path.mkdir()
    elif isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        path.write_text(content)
    if message is None:
        print("an empty file reads as no tables, and each reader refuses what it lacks")
        assert tomlfile.load(path, Refused, "a limits file") == {}
        return
    with pytest.raises(Refused, match=message) as caught:
        tomlfile.load(path, Refused, "a limits file", "no such file; run generate")
    print(caught.value)
    assert str(path) in str(caught.value)
