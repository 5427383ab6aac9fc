"""Every leaf cell of signoff/wacmd.toml is kit devices only, with the architecture's ports."""
import os
import re
import tomllib

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

# the architecture's ports ("Blocks and ports"), in order
PORTS = {
    "wacmd_ring": "VRING VSS CTRL VTRK B0 B1 B2 INJ O1P O1N O2P O2N O3P O3N O4P O4N SHP SHN",
    "wacmd_inj": "VRING VSS REF EN T0 T1 T2 INJ REFD",
    "wacmd_div": "VDD VSS CKP CKN RSTB D0 D1 D2 D3 DIV",
    "wacmd_pfd": "VDD VSS REF FB UP UPB DN DNB PHERR",
    "wacmd_cp": "VDD VSS UP UPB DN DNB EN PRESET D0 D1 D2 D3 IREF OUT NZ",
    "wacmd_lpf": "VRING CP CTRL NZ",
    "wacmd_bias": "VDD VSS EN SU VRING IREF",
    "wacmd_trk": "VRING VSS VDD CTRL VTRK EN CTRL_HI CTRL_LO",
    "wacmd_obuf": "VDD VSS INP INN EN OUT",
}


def logical_lines(path):
    """SPICE lines with continuations joined and comments dropped."""
    out = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def leaf_faults(path):
    """What breaks the leaf rule in a cell file: each element must be a kit device from
    sky130_fd_pr (an X line naming it) or a wire-load capacitor named Cw...; subcircuits may
    instance each other within the file."""
    faults = []
    lines = logical_lines(path)
    local = {ln.split()[1].lower() for ln in lines if ln.lower().startswith(".subckt")}
    inside = False
    for ln in lines:
        low = ln.lower()
        if low.startswith(".subckt"):
            inside = True
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if low.startswith("."):
            if inside and not low.startswith(".param"):
                faults.append(f"control line inside a subcircuit: {ln}")
            continue
        if not inside:
            faults.append(f"element outside a subcircuit: {ln}")
            continue
        kind = low[0]
        if kind == "x":
            words = [w for w in low.split() if "=" not in w]
            model = words[-1]
            if not (model.startswith("sky130_fd_pr__") or model in local):
                faults.append(f"not a kit device: {ln}")
        elif kind == "c" and low.startswith("cw"):
            continue
        else:
            faults.append(f"not a kit device: {ln}")
    return faults


def library_cells():
    cfg = tomllib.load(open(os.path.join(ROOT, "signoff", "wacmd.toml"), "rb"))
    lib = cfg["library"]
    return [(c, os.path.join(ROOT, lib["schematic"].format(cell=c))) for c in lib["cells"]]


def test_library_holds_the_nine_blocks():
    assert sorted(c for c, _ in library_cells()) == sorted(PORTS)


@pytest.mark.parametrize("cell,path", library_cells())
def test_leaf_cell_is_kit_devices_only(cell, path):
    assert os.path.isfile(path), f"{path} is missing"
    assert leaf_faults(path) == []


@pytest.mark.parametrize("cell,path", library_cells())
def test_leaf_cell_ports(cell, path):
    heads = [ln.split() for ln in logical_lines(path) if ln.lower().startswith(".subckt")]
    top = [h for h in heads if h[1] == cell]
    assert top, f"no .subckt {cell} in {path}"
    ports = [w for w in top[0][2:] if "=" not in w]
    assert " ".join(ports).upper() == PORTS[cell]


def test_leaf_cells_are_not_stubs():
    for cell, path in library_cells():
        assert "STUB" not in open(path).read(), f"{cell} is still a stub"


def test_the_check_finds_a_bad_cell():
    faults = leaf_faults(os.path.join(ROOT, "tests", "cases", "bad_cell.spice"))
    assert any(f.startswith("not a kit device: B1") for f in faults)
    assert any(f.startswith("not a kit device: R1") for f in faults)
