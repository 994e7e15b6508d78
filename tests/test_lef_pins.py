import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from lef_pins import LefError, pin_table  # noqa: E402

# A 100 x 50 macro whose origin sits 20 um right of and 10 um above its lower left corner,
# with one pin on each edge
LEF = """VERSION 5.7 ;
MACRO block
  CLASS BLOCK ;
  ORIGIN 20.000 10.000 ;
  SIZE 100.000 BY 50.000 ;
  PIN west
    PORT
      LAYER met2 ;
        RECT -20.000 4.000 -19.200 4.400 ;
    END
  END west
  PIN east
    PORT
      LAYER met3 ;
        RECT 79.200 -2.000 80.000 -1.600 ;
    END
  END east
  PIN south
    PORT
      LAYER met4 ;
        RECT 2.000 -10.000 2.400 -9.200 ;
    END
  END south
  PIN north
    PORT
      LAYER met5 ;
        RECT -2.000 39.200 2.000 40.000 ;
    END
  END north
  OBS
      LAYER met1 ;
        RECT -20.000 -10.000 80.000 40.000 ;
  END
END block
END LIBRARY
"""


def write(tmp_path, text):
    path = tmp_path / "block.lef"
    path.write_text(text)
    return path


def test_known_macro(tmp_path):
    width, height, rows = pin_table(write(tmp_path, LEF))
    assert (width, height) == (100.0, 50.0)
    found = {row[0]: row[1:] for row in rows}
    assert found["west"] == ("left", "met2", pytest.approx(0.4), pytest.approx(14.2))
    assert found["east"] == ("right", "met3", pytest.approx(99.6), pytest.approx(8.2))
    assert found["south"] == ("bottom", "met4", pytest.approx(22.2), pytest.approx(0.4))
    assert found["north"] == ("top", "met5", pytest.approx(20.0), pytest.approx(49.6))
    assert len(rows) == 4


def test_pin_off_the_boundary_fails(tmp_path):
    text = LEF.replace("RECT -20.000 4.000 -19.200 4.400", "RECT -10.000 4.000 -9.200 4.400")
    with pytest.raises(LefError):
        pin_table(write(tmp_path, text))


def test_missing_size_fails(tmp_path):
    with pytest.raises(LefError):
        pin_table(write(tmp_path, LEF.replace("  SIZE 100.000 BY 50.000 ;\n", "")))


def test_garbled_rect_fails(tmp_path):
    with pytest.raises(LefError):
        pin_table(write(tmp_path, LEF.replace("RECT 2.000 -10.000 2.400 -9.200 ;", "RECT 2.000 -10.000 ;")))


def test_no_pins_fails(tmp_path):
    text = LEF.split("  PIN west")[0] + "END block\n"
    with pytest.raises(LefError):
        pin_table(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(LefError):
        pin_table(tmp_path / "none.lef")
