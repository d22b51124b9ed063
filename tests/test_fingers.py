from homir.fingers import merge_file, merged

CELL = """.subckt homir_switch SW PH VDD VSS
Cw0 PH SW 1.1e-15
X0 SW PH VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X1 VSS PH SW VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X2 SW PH VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.25
X3 SW PH VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X4 SW VDD VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X5 SW PH VSS VDD sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
.ends homir_switch
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_instance_with_mean_junctions():
    lines = instances(merged(CELL))
    first = next(line for line in lines if line[0] == "X0")
    assert first[1:6] == ["SW", "PH", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert "m=2" in first
    assert "ad=1.0875" in first and "pd=7.935" in first and "as=0.725" in first


def test_fingers_differing_in_orientation_length_gate_or_model_stay_apart():
    names = sorted(line[0] for line in instances(merged(CELL)))
    assert names == ["X0", "X1", "X3", "X4", "X5"]
    single = next(line for line in instances(merged(CELL)) if line[0] == "X1")
    assert not any(word.startswith("m=") for word in single)


def test_other_lines_and_subcircuit_bounds_are_kept():
    text = merged(CELL)
    assert "Cw0 PH SW 1.1e-15" in text
    assert text.splitlines()[0] == ".subckt homir_switch SW PH VDD VSS"
    assert text.rstrip().splitlines()[-1] == ".ends homir_switch"


def test_a_header_that_draws_mismatch_keeps_every_finger(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL)
    for switch, merges in (("0", True), ("1", False)):
        header = tmp_path / f"header{switch}.spice"
        header.write_text(f"* corner\n.param MC_MM_SWITCH={switch}\n")
        target = tmp_path / f"merged{switch}.spice"
        assert merge_file(netlist, target, header) is merges
        assert len(instances(target.read_text())) == (5 if merges else 6)


def test_a_header_without_the_mismatch_switch_keeps_every_finger(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL)
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    assert merge_file(netlist, tmp_path / "out.spice", header) is False
