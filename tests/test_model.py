from snapccs.model import Cell, Pin


def test_inputs_and_outputs_keep_the_pin_order():
    cell = Cell(name="made_1", area=1.0, footprint=None, pg_pins=[], arcs=[],
                pins=[Pin("Y", "output", "!(B&A)"), Pin("B", "input"), Pin("Z", "output", "B"), Pin("A", "input")])
    assert cell.inputs == ["B", "A"]
    assert cell.outputs == ["Y", "Z"]


def test_a_cell_without_pins_has_no_inputs_or_outputs():
    cell = Cell(name="tap_1", area=1.0, footprint=None, pg_pins=[], pins=[], arcs=[])
    assert cell.inputs == [] and cell.outputs == []
