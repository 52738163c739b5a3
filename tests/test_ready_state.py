import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).parents[1]
NETLIST = ROOT / "build" / "ctrl" / "sar_ctrl_syn.v"

sys.path.insert(0, str(ROOT / "benches"))

import gen_ready_state  # noqa: E402


def flop_outputs():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: run make first")
    text = NETLIST.read_text()
    found = re.findall(r"sg13g2_dfrbpq_1\s+(\S+)\s*\((.*?)\);", text, flags=re.S)
    return {re.search(r"\.Q\(([^)]*)\)", ports)[1].strip(): name for name, ports in found}


@pytest.fixture(scope="module")
def slave_levels(tmp_path_factory):
    output = tmp_path_factory.mktemp("ready") / "ready_state.inc"
    gen_ready_state.main(str(NETLIST), str(output))
    levels = {}
    for node, value in re.findall(r"v\(xadc\.xctrl\.x(\S+?)\.net5\)=(\S+)", output.read_text()):
        levels[node] = value == "{vdd}"
    return levels


def register(slave_levels, outputs, name, width):
    return sum(slave_levels[outputs[f"{name}[{bit}]"]] << bit for bit in range(width))


def test_every_flop_gets_a_state(slave_levels):
    assert len(slave_levels) == len(flop_outputs()) == 41


def test_state_is_just_after_the_wake_count(slave_levels):
    outputs = flop_outputs()
    assert slave_levels[outputs["ready"]]
    assert slave_levels[outputs["released"]] and slave_levels[outputs["release_meta"]]
    assert register(slave_levels, outputs, "wake_count", 8) == 240
    assert not slave_levels[outputs["dvalid"]]
    assert not slave_levels[outputs["sample"]]
    assert register(slave_levels, outputs, "dout", 10) == 0


def test_other_flop_types_are_refused(tmp_path):
    netlist = tmp_path / "netlist.v"
    netlist.write_text("module sar_ctrl;\n  sg13g2_dfrbp_1 _1_ (.CLK(c), .D(d), .Q(q), .Q_N(qn), .RESET_B(r));\nendmodule\n")
    with pytest.raises(SystemExit, match="have no slave-latch nodes"):
        gen_ready_state.flop_instances(netlist)


def test_a_netlist_without_flops_is_refused(tmp_path):
    netlist = tmp_path / "netlist.v"
    netlist.write_text("module sar_ctrl;\n  sg13g2_inv_1 _1_ (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(SystemExit, match="no sg13g2_dfrbpq_1"):
        gen_ready_state.flop_instances(netlist)


def test_a_controller_that_never_gets_ready_is_refused(tmp_path):
    ready_flop = flop_outputs()["ready"]
    text = NETLIST.read_text()
    block = re.search(rf"sg13g2_dfrbpq_1\s+{re.escape(ready_flop)}\s*\(.*?\);", text, flags=re.S)[0]
    stuck = tmp_path / "sar_ctrl_syn.v"
    stuck.write_text(text.replace(block, re.sub(r"\.D\([^)]*\)", ".D(1'b0)", block)))
    with pytest.raises(SystemExit, match="did not reach ready"):
        gen_ready_state.main(str(stuck), str(tmp_path / "ready_state.inc"))
