# ==============================================================================
# test_simulate.py  Corner headers and batch ngspice runs
# ==============================================================================

import re
from pathlib import Path

import pytest

from tapsor import simulate, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = spec.load(ROOT / "specs" / "bg_por.toml")
CONTINUOUS = Path(SPEC.pdk) / "libs.tech" / "combined" / "continuous"


def kit_sheet(level):
    """res_high_po sheet value of the kit's parameter file, corner_factor = 1."""
    text = (CONTINUOUS / f"parameters_res_{level}.spice").read_text()
    match = re.search(r"sw_sky130_fd_pr__res_high_po_rs\s*=\s*\{([-\d.]+)\+corner_factor\*([-\d.]+)\}", text)
    assert match, f"no res_high_po sheet value in parameters_res_{level}.spice"
    return float(match.group(1)) + float(match.group(2))


def sheet_deck(corner):
    return "\n".join([
        "* res_high_po sheet value of the header",
        simulate.header(corner, SPEC.pdk),
        "vsheet sheet 0 {sw_sky130_fd_pr__res_high_po_rs}",
        "rload sheet 0 1k",
        ".control",
        "op",
        'echo "sheet = $&v(sheet)"',
        ".endc",
        ".end",
    ]) + "\n"


# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, level", [("ss", "high"), ("ff", "low"), ("tt", "nom")])
def test_header_sheet_value_is_the_kit_one(tmp_path, name, level):
    corner = SPEC.corner(name)
    figures = simulate.run(sheet_deck(corner), tmp_path, "sheet", expect=["sheet"])
    assert figures["sheet"] == pytest.approx(kit_sheet(level), abs=1e-6)


def test_res_high_and_low_sheets_differ():
    assert kit_sheet("high") == pytest.approx(370.0)
    assert kit_sheet("low") == pytest.approx(277.0)


def test_header_names_the_corner_files():
    text = simulate.header(SPEC.corner("sf"), SPEC.pdk)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    names = [Path(path).name for path in includes]
    assert names[:3] == ["parameters_fet_sf.spice", "parameters_res_high.spice", "parameters_cap_high.spice"]
    assert names[-1] == "res_high__cap_high.spice"
    assert "sky130.lib.spice" not in " ".join(names)
    assert ".param vdd=1.62" in text


def test_header_of_missing_kit_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="the kit has no"):
        simulate.header(SPEC.corner("tt"), tmp_path / "nokit")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_figures_are_read(tmp_path):
    deck = "* figures\nv1 a 0 0.25\nr1 a 0 1k\n.control\nop\necho \"va = $&v(a)\"\necho \"ia = 1e-3\"\n.endc\n.end\n"
    figures = simulate.run(deck, tmp_path, "figures", expect=["va", "ia"])
    assert figures["va"] == pytest.approx(0.25)
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")


def test_missing_figure_is_an_error(tmp_path):
    deck = "* no figure\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(simulate.SimulationError, match="printed no vref"):
        simulate.run(deck, tmp_path, "none", expect=["vref"])


def test_failed_simulation_is_an_error(tmp_path):
    deck = "* unknown model\nxq a 0 0 nokit_pnp\nv1 a 0 1\n.control\nop\necho \"v = 1\"\n.endc\n.end\n"
    with pytest.raises(simulate.SimulationError):
        simulate.run(deck, tmp_path, "broken", expect=["v"])


def test_ngspice_missing_from_path_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(simulate.SimulationError, match="not on PATH"):
        simulate.run("* empty\n.end\n", tmp_path, "empty")


@pytest.mark.parametrize("text", ["vref = nan", "vref = inf"])
def test_non_finite_figure_is_an_error(text):
    with pytest.raises(simulate.SimulationError):
        simulate.read_figures(text)


def test_later_figure_wins_and_words_are_skipped():
    figures = simulate.read_figures("vref = 1.0\nnote = pending\nvref = 1.2\nDoing analysis at TEMP = 27.0\n")
    assert figures == {"vref": 1.2}


def test_series_needs_every_index():
    assert simulate.series({"v_0": 1.0, "v_1": 2.0}, "v", 2) == [1.0, 2.0]
    with pytest.raises(simulate.SimulationError, match="v_2"):
        simulate.series({"v_0": 1.0, "v_1": 2.0}, "v", 3)


def test_runs_in_parallel_keep_their_order(tmp_path):
    jobs = [(f"* job {k}\nv1 a 0 {k}\nr1 a 0 1k\n.control\nop\necho \"v = $&v(a)\"\n.endc\n.end\n",
             tmp_path / f"job{k}", "job", ["v"]) for k in range(4)]
    results = simulate.run_many(jobs, workers=2)
    assert [result["v"] for result in results] == [0, 1, 2, 3]
