"""Every leaf cell of signoff/wacmd.toml is kit devices only, with the architecture's ports."""
import os
import re
import tomllib

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

# the architecture's ports ("Blocks and ports"), in order
PORTS = {
    "wacmd_ring": "VRING VSS CTRL VTRK B0 B1 B2 INJ FAST O1P O1N O2P O2N O3P O3N O4P O4N SHP SHN",
    "wacmd_inj": "VRING VSS REF EN T0 T1 T2 INJ REFD",
    "wacmd_div": "VDD VSS CKP CKN RSTB D0 D1 D2 D3 DIV",
    "wacmd_pfd": "VDD VSS REF FB RSTB UP UPB DN DNB PHERR",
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


# Junctions (design review, finding R34): the kit's xschem device symbols give a MOS device's
# drain and source areas and perimeters from W and nf with 0.29 um of diffusion beyond the gate.
DIFF_UM = 0.29


def kit_junctions(w, nf=1):
    """AD, AS, PD, PS as the kit's symbols compute them (um^2, um; .option scale=1u)."""
    return {
        "ad": int((nf + 1) / 2) * w / nf * DIFF_UM,
        "as": int((nf + 2) / 2) * w / nf * DIFF_UM,
        "pd": 2 * int((nf + 1) / 2) * (w / nf + DIFF_UM),
        "ps": 2 * int((nf + 2) / 2) * (w / nf + DIFF_UM),
    }


def junction_faults(path):
    """Each MOS instance of a cell file must give AD, AS, PD and PS, each within 0.1 % (the
    written rounding) of the kit's geometry for its W and nf."""
    faults = []
    for ln in logical_lines(path):
        words = ln.split()
        if not ln.upper().startswith("X") or not any(
                re.match(r"sky130_fd_pr__[np]fet", w) for w in words):
            continue
        p = {}
        for w in words:
            if "=" in w:
                k, v = w.split("=", 1)
                p[k.lower()] = v
        try:
            want = kit_junctions(float(p["w"]), int(p.get("nf", "1")))
        except (KeyError, ValueError) as err:
            faults.append(f"{words[0]}: no numeric W or nf ({err})")
            continue
        for key, val in want.items():
            if key not in p:
                faults.append(f"{words[0]}: no {key.upper()}")
                continue
            try:
                got = float(p[key])
            except ValueError:
                faults.append(f"{words[0]}: {key.upper()}={p[key]} is not a number")
                continue
            if abs(got - val) > 1e-3 * val + 1e-4:
                faults.append(f"{words[0]}: {key.upper()}={got}, the kit's geometry gives {val:.4f}")
    return faults


@pytest.mark.parametrize("cell,path", library_cells())
def test_every_mos_gives_its_junctions(cell, path):
    assert junction_faults(path) == []


def test_the_junction_check_finds_missing_and_wrong_areas():
    faults = junction_faults(os.path.join(ROOT, "tests", "cases", "bad_junctions.spice"))
    assert any(f.startswith("XN1: no AD") for f in faults)
    assert any(f.startswith("XP1: PS=") for f in faults)
    assert not any(f.startswith("XN2") for f in faults)
    assert any(f.startswith("XN3: AD=") for f in faults)


def test_kit_junctions_with_fingers():
    # two fingers of W 2: one shared drain (AD 0.29), two sources (AS 0.58)
    j = kit_junctions(2.0, 2)
    assert (round(j["ad"], 4), round(j["as"], 4)) == (0.29, 0.58)
    assert (round(j["pd"], 4), round(j["ps"], 4)) == (2.58, 5.16)
