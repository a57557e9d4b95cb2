import pytest

from sarail.files import read_toml


class Refused(Exception):
    pass


def test_table_and_text_are_read(tmp_path):
    path = tmp_path / "good.toml"
    path.write_text('name = "rank"\n')
    assert read_toml(path, Refused) == ('name = "rank"\n', {"name": "rank"})


@pytest.mark.parametrize(
    "content, fragment",
    [
        (None, ": no such file"),
        (b"name = \"\xff\"\n", ": not UTF-8 text"),
        (b"name = \"rank\"\nwidth = = 2\n", ":2: TOML syntax error"),
        (b"name = \"rank\"\nwidth = ", ":2: TOML syntax error"),
    ],
    ids=["missing", "not utf-8", "garbled line", "cut at the end"],
)
def test_bad_file_raises_the_given_error_with_file_and_line(tmp_path, content, fragment):
    path = tmp_path / "bad.toml"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(Refused) as caught:
        read_toml(path, Refused)
    assert str(caught.value).startswith(f"{path}{fragment}"), caught.value
