import klayout.db as db
import pytest

from molcap import tech


@pytest.fixture
def layout():
    return tech.new_layout()


def region(cell, name, purpose="drawing"):
    return db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), name, purpose))).merged()


def texts(cell, name):
    index = tech.layer(cell.layout(), name, "pin")
    return sorted(shape.text_string for shape in cell.shapes(index).each() if shape.is_text())


def polygons(found):
    return list(found.each())
