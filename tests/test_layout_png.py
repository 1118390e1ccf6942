import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import layout_png  # noqa: E402


def two_boxes(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    metal = layout.layer(68, 20)
    top.shapes(metal).insert(db.DBox(0, 0, 20, 10))
    top.shapes(layout.layer(66, 20)).insert(db.DBox(15, 0, 20, 5))
    layout.write(str(path))


def test_image_has_the_cell_aspect_and_shows_it(tmp_path):
    gds, png = tmp_path / "block.gds", tmp_path / "block.png"
    two_boxes(gds)
    width, height = layout_png.render(gds, png, width=400)
    # 3 % margin on each side: 400 * 11.2 / 21.2
    assert (width, height) == (400, 211)
    image = lay.PixelBuffer.read_png(str(png))
    assert (image.width(), image.height()) == (400, 211)
    white = image.pixel(2, 2)
    inside = [image.pixel(x, y) != white for x in range(40, 360) for y in range(40, 170)]
    margin = [image.pixel(x, y) != white for x in range(400) for y in (0, 1, 2, 208, 209, 210)]
    assert sum(inside) > 0.1 * len(inside)
    assert not any(margin)


def test_named_cell_is_drawn_and_an_unknown_one_fails(tmp_path):
    gds = tmp_path / "block.gds"
    two_boxes(gds)
    assert layout_png.render(gds, tmp_path / "a.png", cell="block", width=100) == (100, 53)
    with pytest.raises(layout_png.LayoutImageError):
        layout_png.render(gds, tmp_path / "b.png", cell="other")


def test_missing_file_fails(tmp_path):
    with pytest.raises(layout_png.LayoutImageError):
        layout_png.render(tmp_path / "none.gds", tmp_path / "none.png")
    assert not (tmp_path / "none.png").exists()


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbage that is not a stream file" * 3)
    with pytest.raises(layout_png.LayoutImageError):
        layout_png.render(gds, tmp_path / "garbled.png")


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    with pytest.raises(layout_png.LayoutImageError):
        layout_png.render(gds, tmp_path / "empty.png")


def test_command_line_reports_failure(tmp_path, capsys):
    assert layout_png.main(["layout_png.py", str(tmp_path / "none.gds"), str(tmp_path / "x.png")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert layout_png.main(["layout_png.py"]) == 2
