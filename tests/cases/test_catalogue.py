from spice_text import parse_subckt

# W, L and finger count of the plan's first sizing, in um, and the DAC unit of the sizing code
PLAN = {
    "sense_unit": ("nfet_01v8_lvt", 1, 6, 1),
    "bypass_slice": ("nfet_01v8_lvt", 10, 0.15, 2),
    "follower": ("nfet_03v3_nvt", 24, 0.9, 4),
    "comparator_input": ("pfet_01v8_lvt", 16, 2, 4),
    "dac_unit": ("pfet_01v8_lvt", 1.0, 16, 1),
    "bitcell_pull_down": ("nfet_01v8", 0.64, 0.15, 1),
    "bitcell_pass_gate": ("nfet_01v8", 0.42, 0.15, 1),
    "bitcell_pull_up": ("pfet_01v8", 0.42, 0.15, 1),
    "follower_sink": ("nfet_01v8_lvt", 4, 5, 1),
    "comparator_tail": ("pfet_01v8_lvt", 4, 4, 1),
}


def test_cells_hold_the_planned_devices(primitives):
    cells = {cell.name: cell for cell in primitives}
    assert set(PLAN) | {"poly_resistor"} == set(cells)
    for name, (kind, w, l, fingers) in PLAN.items():
        _, _, devices = parse_subckt(cells[name].spice())
        assert len(devices) == fingers, name
        assert {model for _, model, _ in devices} == {f"sky130_fd_pr__{kind}"}, name
        assert round(sum(params["w"] for _, _, params in devices), 6) == w, name
        assert {params["l"] for _, _, params in devices} == {l}, name


def test_matching_areas_of_the_plan(primitives):
    cells = {cell.name: cell for cell in primitives}
    area = lambda name: sum(p["w"] * p["l"] for _, _, p in parse_subckt(cells[name].spice())[2])
    assert area("comparator_input") >= 26
    assert area("follower_sink") >= 20


def test_every_cell_taps_its_body(every_cell):
    for cell in every_cell:
        assert cell.shapes("tap"), cell.name
        assert "B" in cell.pins or {"VDD", "VSS"} <= set(cell.pins), cell.name
