# ==============================================================================
# test_gmid.py  gm/ID tables of the 1.8 V fets against ngspice
# ==============================================================================

from pathlib import Path

import numpy
import pytest

from tapsor import devices, simulate, spec, theory

ROOT = Path(__file__).resolve().parents[1]
SPEC = spec.load(ROOT / "specs" / "bg_por.toml")
TT = SPEC.corner("tt")
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
DELTA = 1e-3

# The kit's subcircuit scales the corner threshold shift (delvto) with the
# total width w, not the finger width w/nf, so away from tt one nf=2 device
# carries a different shift than two nf=1 halves.
TOTAL_WIDTH_SHIFT = "the kit scales the corner delvto with total w, not w/nf (about 2 % here)"


def finite_differences(folder, kind, corner, temp, length, vgs, vds=0.6, width=10.0):
    """ID, gm and gds from the source currents of five copies, one op run."""
    device = devices.FETS[kind]
    ad, as_, pd, ps = devices.junctions(width)
    biases = {
        "c":  (vgs, vds),
        "gp": (vgs + DELTA, vds),
        "gm": (vgs - DELTA, vds),
        "dp": (vgs, vds + DELTA),
        "dm": (vgs, vds - DELTA),
    }
    lines = ["* finite differences", simulate.header(corner, SPEC.pdk)]
    for name, (gate, drain) in biases.items():
        lines.append(f"x{name} d{name} g{name} 0 0 {device} w={width:g} l={length:g} "
                     f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")
        if kind == "nfet":
            lines += [f"vg{name} g{name} 0 {gate:.6f}", f"vd{name} d{name} 0 {drain:.6f}"]
        else:
            lines += [f"vg{name} 0 g{name} {gate:.6f}", f"vd{name} 0 d{name} {drain:.6f}"]
    lines += [
        ".control",
        f"option temp={temp:g}",
        "op",
        "let id = abs(i(vdc))",
        f"let gm = (abs(i(vdgp)) - abs(i(vdgm))) / {2 * DELTA:g}",
        f"let gds = (abs(i(vddp)) - abs(i(vddm))) / {2 * DELTA:g}",
        'echo "id = $&id"',
        'echo "gm = $&gm"',
        'echo "gds = $&gds"',
        ".endc",
        ".end",
    ]
    return simulate.run("\n".join(lines) + "\n", folder, "op", expect=["id", "gm", "gds"])


@pytest.fixture(scope="module")
def nfet(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nfet")
    return devices.gmid_table(TT, SPEC.pdk, folder, "nfet", (1.0,)), folder / "nfet_tt"


@pytest.fixture(scope="module")
def pfet(tmp_path_factory):
    return devices.gmid_table(TT, SPEC.pdk, tmp_path_factory.mktemp("pfet"), "pfet", (2.0,))


# ------------------------------------------------------------------------------
# Table against an operating point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind, corner, temp, length, vgs", [
    ("nfet", "tt", 27.0, 1.0, 0.6),
    ("pfet", "ss", 125.0, 4.0, 0.9),
    ("pfet", "ff", -40.0, 2.0, 1.05),
])
def test_table_matches_an_operating_point(tmp_path, kind, corner, temp, length, vgs):
    corner = SPEC.corner(corner)
    table = devices.gmid_table(corner, SPEC.pdk, tmp_path / "table", kind, (length,))
    point = table.at(temp, length, vgs=vgs)
    figures = finite_differences(tmp_path / "op", kind, corner, temp, length, vgs)

    assert point.id_w == pytest.approx(figures["id"] / 10.0, rel=0.02)
    assert point.gm_id == pytest.approx(figures["gm"] / figures["id"], rel=0.02)
    assert point.gds_id == pytest.approx(figures["gds"] / figures["id"], rel=0.02)


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind, corner, vgs", [
    ("nfet", "tt", 0.6),
    ("pfet", "tt", 1.0),
    pytest.param("nfet", "fs", 0.6, marks=pytest.mark.xfail(strict=True, reason=TOTAL_WIDTH_SHIFT)),
    pytest.param("pfet", "sf", 1.0, marks=pytest.mark.xfail(strict=True, reason=TOTAL_WIDTH_SHIFT)),
])
def test_two_fingers_equal_two_halves(tmp_path, kind, corner, vgs):
    device = devices.FETS[kind]
    whole = " ".join(f"{key}={value:.6g}" for key, value in zip(("ad", "as", "pd", "ps"), devices.junctions(10.0, 2)))
    half = " ".join(f"{key}={value:.6g}" for key, value in zip(("ad", "as", "pd", "ps"), devices.junctions(5.0)))
    if kind == "nfet":
        sources = [f"vg g 0 {vgs}", "vda da 0 0.6", "vdb db 0 0.6"]
    else:
        sources = [f"vg 0 g {vgs}", "vda 0 da 0.6", "vdb 0 db 0.6"]
    deck = "\n".join([
        "* one device of two fingers against two halves",
        simulate.header(SPEC.corner(corner), SPEC.pdk),
        f"xa da g 0 0 {device} w=10 l=1 nf=2 {whole}",
        f"xb1 db g 0 0 {device} w=5 l=1 nf=1 {half}",
        f"xb2 db g 0 0 {device} w=5 l=1 nf=1 {half}",
        *sources,
        ".control", "op", 'echo "fingers = $&i(vda)"', 'echo "halves = $&i(vdb)"', ".endc", ".end",
    ]) + "\n"
    figures = simulate.run(deck, tmp_path, "fingers", expect=["fingers", "halves"])
    assert figures["fingers"] == pytest.approx(figures["halves"], rel=0.01)


def test_junctions_of_one_and_two_fingers():
    assert devices.junctions(10.0) == pytest.approx((2.9, 2.9, 20.58, 20.58))
    assert devices.junctions(10.0, 2) == pytest.approx((1.45, 2.9, 10.58, 21.16))


@pytest.mark.parametrize("width, fingers", [(0.0, 1), (-1.0, 1), (float("nan"), 1), (10.0, 0), (10.0, 1.5)])
def test_junctions_refuse_a_bad_device(width, fingers):
    with pytest.raises(ValueError):
        devices.junctions(width, fingers)


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

def test_gm_id_returns_a_vgs_between_its_neighbours(nfet):
    table, _ = nfet
    point = table.at(27, 1.0, gm_id=15.0)
    ratio = table.gm_id[1, 0]
    index = int(numpy.searchsorted(table.vgs, point.vgs)) - 1

    assert ratio[index] >= 15.0 >= ratio[index + 1]
    assert table.vgs[index] <= point.vgs <= table.vgs[index + 1]
    assert table.id_w[1, 0, index] <= point.id_w <= table.id_w[1, 0, index + 1]
    assert point.gm_id == pytest.approx(15.0, rel=1e-9)


def test_gm_id_at_each_end_of_the_table(nfet):
    table, _ = nfet
    ratio = table.gm_id[1, 0]
    assert table.at(27, 1.0, gm_id=ratio.max()).vgs == pytest.approx(table.vgs[numpy.argmax(ratio)])
    assert table.at(27, 1.0, gm_id=ratio.min()).vgs == pytest.approx(table.vgs[numpy.argmin(ratio)])


@pytest.mark.parametrize("scale", [1.001, 0.999])
def test_gm_id_just_outside_the_table_fails(nfet, scale):
    table, _ = nfet
    ratio = table.gm_id[1, 0]
    wanted = ratio.max() * scale if scale > 1 else ratio.min() * scale
    with pytest.raises(ValueError, match="outside"):
        table.at(27, 1.0, gm_id=wanted)


def test_gm_id_in_the_pfet_hump_fails(pfet):
    ratio = pfet.gm_id[0, 0]
    rising = numpy.flatnonzero((numpy.diff(ratio) > 0) & (pfet.vgs[1:] > 0.5))
    assert len(rising) > 0
    dip, top = ratio[rising[0]], ratio[rising[-1] + 1]
    with pytest.raises(ValueError, match="not monotonic"):
        pfet.at(-40, 2.0, gm_id=(dip + top) / 2)


@pytest.mark.parametrize("arguments", [
    {"temp": 27, "length": 1.0},
    {"temp": 27, "length": 1.0, "gm_id": 15.0, "vgs": 0.6},
    {"temp": 27, "length": 1.0, "gm_id": float("nan")},
    {"temp": 30, "length": 1.0, "vgs": 0.6},
    {"temp": 27, "length": 2.0, "vgs": 0.6},
    {"temp": 27, "length": 1.0, "vgs": 1.805},
    {"temp": 27, "length": 1.0, "vgs": -0.005},
    {"temp": 27, "length": 1.0, "vgs": float("nan")},
])
def test_lookup_refuses_a_bad_request(nfet, arguments):
    table, _ = nfet
    with pytest.raises(ValueError):
        table.at(**arguments)


@pytest.mark.parametrize("kind", ["nofet", "", "NFET"])
def test_wrong_kind_fails(tmp_path, kind):
    with pytest.raises(ValueError, match="kind"):
        devices.gmid_table(TT, SPEC.pdk, tmp_path, kind, (1.0,))
    with pytest.raises(ValueError, match="kind"):
        devices.gmid_tables([TT], SPEC.pdk, tmp_path, kind, (1.0,))


@pytest.mark.parametrize("arguments", [
    {"lengths": ()},
    {"lengths": (1.0, 1.0)},
    {"lengths": (0.0,)},
    {"lengths": (1.0,), "temps": ()},
    {"lengths": (1.0,), "vds": 0.0},
    {"lengths": (1.0,), "vds": 1.805},
    {"lengths": (1.0,), "width_um": 0.0},
    {"lengths": (1.0, float("nan"))},
])
def test_bad_sweep_fails_before_ngspice(tmp_path, arguments):
    with pytest.raises(ValueError):
        devices.gmid_table(TT, SPEC.pdk, tmp_path, "nfet", **arguments)
    assert not (tmp_path / "gmid_nfet_tt.sp").exists()


# ------------------------------------------------------------------------------
# Failures of the run
# ------------------------------------------------------------------------------

def test_longest_bin_gives_a_table(tmp_path):
    table = devices.gmid_table(TT, SPEC.pdk, tmp_path, "pfet", (20.0,), temps=(27,))
    assert numpy.all(table.id_w > 0)


def test_length_past_the_longest_bin_fails(tmp_path):
    with pytest.raises(simulate.SimulationError):
        devices.gmid_table(TT, SPEC.pdk, tmp_path, "pfet", (1.0, 21.0), temps=(27,))


@pytest.mark.parametrize("damage", ["missing", "empty", "truncated", "garbled", "columns", "temperature"])
def test_damaged_table_file_fails(nfet, tmp_path, damage):
    _, folder = nfet
    source = folder / "gmid_nfet_tt_t1.txt"
    path = tmp_path / source.name
    lines = source.read_text().splitlines(keepends=True)
    damaged = {
        "empty":       [],
        "truncated":   lines[:-1],
        "garbled":     lines[:100] + [lines[100].replace("e", "x", 1)] + lines[101:],
        "columns":     [line.rsplit(None, 1)[0] + "\n" for line in lines],
        "temperature": lines,
    }
    if damage in damaged:
        path.write_text("".join(damaged[damage]))
    with pytest.raises(simulate.SimulationError):
        devices.read_gmid(path, 28.0 if damage == "temperature" else 27.0, 1)


def test_good_table_file_reads(nfet):
    _, folder = nfet
    drain, gm, gds = devices.read_gmid(folder / "gmid_nfet_tt_t1.txt", 27.0, 1)
    assert drain.shape == gm.shape == gds.shape == (1, devices.GMID_POINTS)


# ------------------------------------------------------------------------------
# Every corner
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_every_corner_gives_a_table(tmp_path, kind):
    tables = devices.gmid_tables(SPEC.corners, SPEC.pdk, tmp_path, kind, LENGTHS, workers=2)
    assert list(tables) == [corner.name for corner in SPEC.corners]
    for table in tables.values():
        assert table.gm_id.shape == (3, len(LENGTHS), devices.GMID_POINTS)
        assert numpy.all(table.id_w > 0) and numpy.all(numpy.isfinite(table.gds_id))
        for index, temp in enumerate(table.temps):
            # gm/ID stays under 1/VT and falls to a few 1/V at the top of the sweep
            assert numpy.all(table.gm_id[index].max(axis=1) < 1 / theory.thermal_voltage(temp))
            assert numpy.all(table.gm_id[index, :, -1] < 5.0)
