# ============================================================================
# test_linear_parts.py   stand-in netlists of the im2buf linear-part study
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "linear_parts.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


linear_parts = load("linear_parts", SCRIPT)
StudyError = linear_parts.StudyError


# M1 has one finger each way round, XS1C sits on D1 through n1
CELLS = """\
* tiny im2buf
.subckt im2buf INP INN OUT IBIAS D0 D1 D2 D3 D4 VDD VSS
X1 xbuf_d1__a1 xbuf_gp VSS__t1 VSS sg13_lv_nmos w=2u l=1.2u
X2 VSS__t2 xbuf_gp__a2 xbuf_d1 VSS sg13_lv_nmos w=2u l=1.2u
X3 OUT__t1 xbuf_gn VSS__t3 VSS sg13_lv_nmos w=2u l=1.2u
X4 xbuf_d1 xbuf_d1 VDD__t1 VDD sg13_lv_pmos w=5u l=0.5u
X5 VDD__t2 xbuf_d1__a3 OUT VDD sg13_lv_pmos w=5u l=0.5u
X6 xbuf_n1 iref VDD VDD sg13_lv_pmos w=8u l=0.5u
X7 xbuf_d1__a4 xbuf_vc xbuf_n1__b VDD sg13_lv_pmos w=8u l=0.5u
X8 xbuf_n2 iref VDD VDD sg13_lv_pmos w=8u l=0.5u
X9 OUT__t2 xbuf_vc xbuf_n2 VDD sg13_lv_pmos w=8u l=0.5u
X10 OUT__t3 VDD__t3 VSS rppd l=6.75u w=1u
X11 VSS__t4 OUT__t4 VSS rppd l=8.25u w=1u
X12 xbuf_gp INP cap_cmim w=25.8u l=25.8u
X13 xbuf_vb xbuf_gp rhigh w=0.5u l=15.4u
X14 xbuf_gn INN cap_cmim w=25.8u l=25.8u
X15 xbuf_vb xbuf_gn rhigh w=0.5u l=15.4u
X16 xbuf_vb xbuf_vb VSS VSS sg13_lv_nmos w=2u l=1.2u
Rw1 OUT OUT__t1 3.5
Rw2 VSS VSS__t1 1.25
.ends im2buf
"""


def mos_op(name, model, **values):
    path = f"n.xdut.{name.lower()}.n{model}"
    base = {value: 0.0 for value in linear_parts.MOS_VALUES}
    base.update(sdint=1.0, ids=40e-6, vds=0.5, vgs=0.7, vsb=0.0, gm=1e-4, gds=1e-5, gmb=2e-5)
    base.update(values)
    return {f"@{path}[{value}]": number for value, number in base.items()}


def test_groups_found_by_net():
    members = linear_parts.groups(CELLS)
    assert [name for name, _ in members["M1"]] == ["X1", "X2"]
    assert dict(members["M1"]) == {"X1": "xbuf_d1__a1", "X2": "xbuf_d1"}
    assert dict(members["M4"]) == {"X5": "OUT"}
    assert [name for name, _ in members["XS1C"]] == ["X7"]
    assert [name for name, _ in members["XRD"]] == ["X11"]
    assert members["coupling_xbuf_gp"][0][0] == "X12"


def test_cell_without_a_group_fails():
    with pytest.raises(StudyError, match="XS2C"):
        linear_parts.groups(CELLS.replace("X9 OUT__t2", "X9 xbuf_n3"))


def test_standin_replaces_only_named_devices():
    op = mos_op("X2", "sg13_lv_nmos", sdint=-1.0)
    text = linear_parts.study_netlist(CELLS, ["X2"], op)
    assert "\nX2 " not in text
    assert "X1 xbuf_d1__a1" in text
    # X2 runs backwards, so its stand-in drain is the instance's source node
    assert "Ilin_x2 xbuf_d1 VSS__t2 " in text
    assert text.index("Ilin_x2") < text.index(".ends")


def test_standin_keeps_op_current():
    op = mos_op("X1", "sg13_lv_nmos")
    lines = linear_parts.mos_standin(CELLS.splitlines()[2].split(), op, "x1")
    offset = float(lines[0].split()[-1])
    assert offset == pytest.approx(40e-6 - 1e-4 * 0.7 - 1e-5 * 0.5)


def test_pmos_standin_signs():
    op = mos_op("X4", "sg13_lv_pmos")
    lines = linear_parts.mos_standin(CELLS.splitlines()[5].split(), op, "x4")
    assert lines[0].startswith("Ilin_x4 xbuf_d1 VDD__t1 ")
    assert float(lines[0].split()[-1]) == pytest.approx(-40e-6 + 1e-4 * 0.7 + 1e-5 * 0.5)


def test_rppd_standin_sign_from_nodes():
    op = {"@n.xdut.x10.nr1[v]": 0.6, "@n.xdut.x10.nr1[ibody]": 2.6e-4,
          "@n.xdut.x10.nr1[r_ac]": 2000.0, "v(xdut.out__t3)": 0.6, "v(xdut.vdd__t3)": 1.2}
    lines = linear_parts.rppd_standin(CELLS.splitlines()[11].split(), op, "x10")
    assert lines[0] == "Rlin_x10 OUT__t3 VDD__t3 2000"
    assert float(lines[1].split()[-1]) == pytest.approx(-(2.6e-4 - 0.6 / 2000))


def test_unknown_device_fails():
    with pytest.raises(StudyError, match="X99"):
        linear_parts.study_netlist(CELLS, ["X99"], {})
    with pytest.raises(StudyError, match="X99"):
        linear_parts.op_vectors(CELLS, ["X99"])


def test_probe_and_wire_short():
    text = linear_parts.study_netlist(CELLS, probes=[("X3", "OUT__t1")], wires=True)
    assert "Vprobe_x3 OUT__t1 OUT__t1_probe_x3 0" in text
    assert "X3 OUT__t1_probe_x3 xbuf_gn" in text
    assert "Rw1 OUT OUT__t1 0.01" in text


def test_gate_drive_removes_coupling():
    members = linear_parts.groups(CELLS)
    op = {"v(xdut.xbuf_gp)": 0.77, "v(xdut.xbuf_gn)": 0.77, "v(inp)": 0.6, "v(inn)": 0.6}
    removed, drive = linear_parts.gate_drive(members, op)
    assert sorted(removed) == ["X12", "X13", "X14", "X15"]
    assert drive[0] == "Bdrive_xbuf_gp xbuf_gp 0 V = 0.77 + 1 * (v(INP) - 0.6)"


def test_read_op():
    log = "No. of Data Rows : 1\n@n.xdut.x1.nsg13_lv_nmos[gm] = 1.5e-04\nv(out) = 6.0e-01\n"
    values = linear_parts.read_op(log, ["@n.xdut.x1.nsg13_lv_nmos[gm]", "v(out)"])
    assert values["v(out)"] == 0.6


def test_missing_op_print_fails():
    with pytest.raises(StudyError, match="lacks"):
        linear_parts.read_op("v(out) = 6.0e-01\n", ["v(out)", "@n.xdut.x1.nsg13_lv_nmos[gds]"])


@pytest.mark.parametrize("value", ["1.2e-0x4", "nan"])
def test_garbled_op_print_fails(value):
    with pytest.raises(StudyError):
        linear_parts.read_op(f"v(out) = {value}\n", ["v(out)"])


def test_cases():
    groups, wires, gates = linear_parts.expand_parts("all-pair")
    assert groups == {"M3", "M4", "XS1", "XS1C", "XS2", "XS2C", "XRU", "XRD"} and not wires
    assert linear_parts.expand_parts("wires+gates")[1:] == (True, True)
    with pytest.raises(StudyError):
        linear_parts.expand_parts("pair+tail")


@pytest.mark.parametrize("shift, passes", [(0.9e-3, True), (1.1e-3, False)])
def test_dc_limit(shift, passes):
    reference, study = {"v(out)": 0.6}, {"v(out)": 0.6 + shift}
    if passes:
        assert linear_parts.check_dc(reference, study)[0] == "v(out)"
    else:
        with pytest.raises(StudyError):
            linear_parts.check_dc(reference, study)


# ----------------------------------------------------------------------------
# Referred 1 MHz phasors
# ----------------------------------------------------------------------------

POINTS = 2048


def record(product, shift):
    import numpy as np
    time = np.arange(POINTS) / POINTS * 1e-6
    first, second = 0.3, -1.1
    out = (0.05 * np.cos(2 * np.pi * 21e6 * time + first) + 0.05 * np.cos(2 * np.pi * 22e6 * time + second))
    node = product * np.cos(2 * np.pi * 1e6 * time + second - first + shift)
    return {"v(out)": out, "v(node)": node}


@pytest.mark.parametrize("shift, expected", [(0.0, 2e-5), (1.5707963267948966, 2e-5j), (3.141592653589793, -2e-5)])
def test_phasor_referred_to_the_tones(shift, expected):
    # 1e-6 V at 1 MHz against 0.05 V tones is 2e-5 of the tone, on the axis or across it
    found, _ = linear_parts.current_phasors(record(1e-6, shift), ["v(node)"])

    assert found["v(node)"] == pytest.approx(expected, abs=1e-9)


def test_phasor_of_a_missing_column_fails():
    with pytest.raises(StudyError, match="no column v\\(gone\\)"):
        linear_parts.current_phasors(record(1e-6, 0.0), ["v(gone)"])


# ----------------------------------------------------------------------------
# Wires of one net and the core terminals
# ----------------------------------------------------------------------------

def test_wires_of_one_net():
    assert linear_parts.expand_parts("wires:VSS+wires:out")[1] == {"vss", "out"}
    assert linear_parts.expand_parts("wires:vss+wires")[1] is True

    text = linear_parts.study_netlist(CELLS, wires={"vss"})
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] == "R"}
    assert lines["Rw1"].split()[3] != "0.01"
    assert all(line.split()[3] == "0.01" for name, line in lines.items()
               if "VSS" in line.split()[1] or "VSS" in line.split()[2])


def test_core_terminals_against_hand_values():
    members = linear_parts.groups(CELLS)
    voltages = {"xbuf_d1__a1": 0.50, "xbuf_d1": 0.52, "VSS__t1": 0.027, "VSS__t2": 0.029,
                "OUT__t1": 0.59, "VSS__t3": 0.028, "xbuf_d1__a3": 0.52, "VDD__t1": 1.165,
                "VDD__t2": 1.164, "OUT": 0.61}
    op = {linear_parts.node_vector(node): value for node, value in voltages.items()}

    found = linear_parts.core_terminals(op, CELLS, members)

    assert found["M1"] == ((0.50, 0.52), (0.027, 0.029))
    assert found["M2"] == ((0.59, 0.59), (0.028, 0.028))
    assert found["M3"][1] == (1.165, 1.165) and found["M4"][1] == (1.164, 1.164)


def test_core_terminals_missing_node_fails():
    members = linear_parts.groups(CELLS)
    with pytest.raises(StudyError, match="no value of v\\(xdut.xbuf_d1__a1\\)"):
        linear_parts.core_terminals({}, CELLS, members)
