# ==============================================================================
# test_loop.py  Tian's loop probe on a two-pole macro and the bandgap
# ==============================================================================

import cmath
import math
import shutil
from dataclasses import dataclass, replace
from pathlib import Path

import numpy
import pytest

import bench_runs
from tapsor import opamp

ROOT = Path(__file__).resolve().parents[1]
measure = bench_runs.measure

LOAD      = {"cload": "2p"}
CLOAD     = 2e-12
SWEEP     = "ac dec 20 0.01 1g"
TOP_HZ    = 1e9
PROBE     = ("Vprobe vref vdrv dc 0 ac 0", "Iprobe 0 vref dc 0 ac 0")
REVERSED  = ("Vprobe vdrv vref dc 0 ac 0", "Iprobe 0 vdrv dc 0 ac 0")
READ_VREF = "v(vref))"
READ_VDRV = "v(vdrv))"
GUARD     = 0.0
COLUMNS   = ["v1_re", "v1_im", "i1_re", "i1_im", "v2_re", "v2_im", "i2_re", "i2_im", "op_vref"]


def test_ngspice_is_on_path():
    assert shutil.which("ngspice"), "ngspice is not on PATH, so no loop bench can run"


# ------------------------------------------------------------------------------
# Two-pole macro
# ------------------------------------------------------------------------------

# The macro drives vdrv from a source of -a(s) v(vref) through Ro, with
# a = gm R1 A / (1 + s R1 C1), and loads vref with Zi = Rin || 1/(s (Cin + Cload)).
# The loop is closed only through Vprobe. Solving the probe's two AC runs with
# D = Ro + (1 + a) Zi gives v1 = Zi/D, i1 = -1/D, v2 = Zi Ro/D, i2 = (1 + a) Zi/D,
# and Tian's formula returns T = a Zi / (Zi + Ro). The port impedances cut the
# DC gain by Rin / (Rin + Ro) and set the second pole at
# 1 / (2 pi (Ro || Rin)(Cin + Cload)). Without them the loop would have one
# pole and 90 degrees of margin.
#
# With the probe reversed (Vprobe from vdrv to vref, the current into vdrv)
# and v read at vref as the deck does, the runs give v1 = -Zi/D, i1 = -1/D,
# v2 = Zi Ro/D, i2 = Ro/D and the formula returns (Ro - Zi) / ((2 + a) Zi).
# That is no return ratio. With Rin ten times Ro it is -0.9 / (2 + a) at DC,
# 61 dB down and of the wrong sign. Read at vdrv instead, the reversed probe
# gives T again.
@dataclass(frozen=True)
class Macro:
    gm:       float = 1e-3
    r_first:  float = 1e6
    c_first:  float = 159.15e-12
    gain_out: float = 1.0
    r_out:    float = 10e3
    r_in:     float = 100e3
    c_in:     float = 18e-12
    target:   float = 1.23

    def cells(self):
        lines = [
            "* Two-pole linear test loop in place of the bandgap cell",
            ".subckt bandgap vdd vss vref vdrv bg_ready",
            f"vtarget target vss dc {self.target:g}",
            f"gerror vss first target vref {self.gm:g}",
            f"rfirst first vss {self.r_first:g}",
            f"cfirst first vss {self.c_first:g}",
            f"eout drive vss first vss {self.gain_out:g}",
            f"rout drive vdrv {self.r_out:g}",
            f"rin vref vss {self.r_in:g}",
            f"cin vref vss {self.c_in:g}" if self.c_in > 0 else "",
            "rready bg_ready vss 1meg",
            ".ends bandgap",
        ]
        return "\n".join(line for line in lines if line) + "\n"

    def forward(self, frequency):
        s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
        return self.gm * self.r_first * self.gain_out / (1 + s * self.r_first * self.c_first)

    def input_impedance(self, frequency):
        s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
        return 1 / (1 / self.r_in + s * (self.c_in + CLOAD))

    def ratio(self, frequency):
        impedance = self.input_impedance(frequency)
        return self.forward(frequency) * impedance / (impedance + self.r_out)

    def reversed_ratio(self, frequency):
        impedance = self.input_impedance(frequency)
        return (self.r_out - impedance) / ((2 + self.forward(frequency)) * impedance)

    # Hand figures
    def dc_gain(self):
        return self.gm * self.r_first * self.gain_out * self.r_in / (self.r_in + self.r_out)

    def poles(self):
        shunt = self.r_out * self.r_in / (self.r_out + self.r_in)
        return (1 / (2 * math.pi * self.r_first * self.c_first),
                1 / (2 * math.pi * shunt * (self.c_in + CLOAD)))

    def crossover(self):
        """|T| = 1 as a quadratic in f squared: T0^2 = (1 + f^2/f1^2)(1 + f^2/f2^2)."""
        first, second = self.poles()
        roots = numpy.roots([1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - self.dc_gain() ** 2])
        squares = [root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0]
        assert len(squares) == 1
        return math.sqrt(squares[0])

    def margin(self):
        crossover = self.crossover()
        return 180 - sum(math.degrees(math.atan(crossover / pole)) for pole in self.poles())

    def vref(self):
        return self.target * self.dc_gain() / (1 + self.dc_gain())


MACRO = Macro()

# Poles at 10 MHz and, behind 10 ohm and Cload alone, 8 GHz
FAST = replace(MACRO, c_first=15.915e-15, r_out=10.0, c_in=0.0)


def replaced(deck, old, new, count=1):
    assert deck.count(old) == count, f"the loop deck holds {deck.count(old)} of {old!r}, not {count}"
    return deck.replace(old, new)


def reversed_deck(macro, read_at_vdrv=False):
    deck = bench_runs.deck_text("loop", params=LOAD, cells=macro.cells())
    for old, new in zip(PROBE, REVERSED):
        deck = replaced(deck, old, new)
    if read_at_vdrv:
        deck = replaced(deck, READ_VREF, READ_VDRV, count=4)
    return deck


def measured_ratios(folder):
    frequencies, *parts, _ = measure.read_table(folder, "loop.dat", COLUMNS)
    ratios = []
    for row in zip(*parts):
        v1, i1, v2, i2 = (complex(row[k], row[k + 1]) for k in range(0, 8, 2))
        ratios.append(measure.return_ratio(v1, i1, v2, i2))
    return numpy.array(frequencies), numpy.array(ratios)


def decibels(value):
    return 20 * math.log10(abs(value))


@pytest.fixture(scope="module")
def macro_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("macro")
    return folder, bench_runs.run_bench(folder, "loop", params=LOAD, cells=MACRO.cells())


def test_macro_hand_figures():
    first, second = MACRO.poles()
    assert first == pytest.approx(1000.0, rel=1e-3)
    assert second == pytest.approx(875.4e3, rel=1e-3)
    assert decibels(MACRO.dc_gain()) == pytest.approx(59.172, abs=0.001)
    assert MACRO.crossover() == pytest.approx(707.18e3, rel=1e-4)
    assert MACRO.margin() == pytest.approx(51.147, abs=0.001)

    # The quadratic root against the complex return ratio
    assert abs(MACRO.ratio(MACRO.crossover())) == pytest.approx(1, rel=1e-9)
    assert 180 + math.degrees(cmath.phase(MACRO.ratio(MACRO.crossover()))) == pytest.approx(MACRO.margin(), abs=1e-9)

    # Leaving out Ro and Rin would move the figures by more than the test allows
    assert 90 - MACRO.margin() > 30
    assert decibels(MACRO.gm * MACRO.r_first * MACRO.gain_out) - decibels(MACRO.dc_gain()) > 0.8


def test_probe_gives_the_hand_margin(macro_run):
    _, (code, figures, message) = macro_run
    assert (code, message) == (0, "")
    assert figures["pm_deg"] == pytest.approx(MACRO.margin(), abs=2)
    assert figures["crossover_hz"] == pytest.approx(MACRO.crossover(), rel=0.01)
    assert figures["loop_gain_db"] == pytest.approx(decibels(MACRO.dc_gain()), abs=0.01)
    assert figures["vref_op"] == pytest.approx(MACRO.vref(), abs=1e-5)


def test_probe_gives_the_hand_ratio_across_the_sweep(macro_run):
    folder, _ = macro_run
    frequencies, ratios = measured_ratios(folder)
    assert (frequencies[0], frequencies[-1]) == pytest.approx((0.01, TOP_HZ), rel=1e-6)
    assert len(frequencies) == 221
    assert numpy.max(numpy.abs(ratios / MACRO.ratio(frequencies) - 1)) < 1e-4


def test_reversed_probe_is_refused(tmp_path):
    code, figures, message = bench_runs.run_bench(tmp_path, "loop", deck=reversed_deck(MACRO))
    assert code == 0
    assert figures["pm_deg"] == GUARD
    assert "crossover_hz" not in figures
    assert "not negative feedback" in message and "pm_deg is printed as 0" in message

    # What it reads instead is (Ro - Zi) / ((2 + a) Zi)
    assert figures["loop_gain_db"] == pytest.approx(decibels(MACRO.reversed_ratio(0.01)), abs=0.01)
    assert figures["loop_gain_db"] < -60
    frequencies, ratios = measured_ratios(tmp_path)
    assert numpy.max(numpy.abs(ratios / MACRO.reversed_ratio(frequencies) - 1)) < 1e-4


def test_reversed_probe_read_at_vdrv_gives_the_loop(tmp_path):
    code, figures, message = bench_runs.run_bench(tmp_path, "loop", deck=reversed_deck(MACRO, read_at_vdrv=True))
    assert (code, message) == (0, "")
    assert figures["pm_deg"] == pytest.approx(MACRO.margin(), abs=2)
    assert figures["crossover_hz"] == pytest.approx(MACRO.crossover(), rel=0.01)
    assert figures["loop_gain_db"] == pytest.approx(decibels(MACRO.dc_gain()), abs=0.01)


# ------------------------------------------------------------------------------
# No crossover inside the sweep
# ------------------------------------------------------------------------------

def test_crossover_above_the_sweep_is_refused(tmp_path):
    assert FAST.crossover() > 5 * TOP_HZ
    assert decibels(FAST.ratio(TOP_HZ)) > 15

    code, figures, message = bench_runs.run_bench(tmp_path, "loop", params=LOAD, cells=FAST.cells())
    assert code == 0
    assert figures["pm_deg"] == GUARD
    assert "crossover_hz" not in figures
    assert "stays above 0 dB up to 1e+09 Hz, no crossover" in message
    assert figures["loop_gain_db"] == pytest.approx(decibels(FAST.dc_gain()), abs=0.01)


def test_sweep_ending_below_the_crossover_is_refused(tmp_path):
    assert decibels(MACRO.ratio(10e3)) > 35

    deck = bench_runs.deck_text("loop", params=LOAD, cells=MACRO.cells())
    deck = replaced(deck, SWEEP, "ac dec 20 0.01 10k", count=2)
    code, figures, message = bench_runs.run_bench(tmp_path, "loop", deck=deck)
    assert code == 0
    assert figures["pm_deg"] == GUARD
    assert "crossover_hz" not in figures
    assert "stays above 0 dB up to 10000 Hz, no crossover" in message


# ------------------------------------------------------------------------------
# Bandgap against the op-amp prediction
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def core_run(tmp_path_factory):
    code, figures, message = bench_runs.run_bench(tmp_path_factory.mktemp("core"), "loop", params=LOAD)
    assert (code, message) == (0, "")
    return figures


@pytest.fixture(scope="module")
def prediction(tmp_path_factory):
    design = opamp.load_design(ROOT / "designs" / "bg_por.toml")
    return opamp.predict(design, bench_runs.SPEC, tmp_path_factory.mktemp("prediction"))


def test_core_margin_within_10_degrees_of_prediction(core_run, prediction):
    assert core_run["pm_deg"] == pytest.approx(prediction.phase_margin, abs=10), (
        f"measured {core_run['pm_deg']:.2f} deg, predicted {prediction.phase_margin:.2f} deg")


@pytest.mark.xfail(strict=True, reason="with the op-amp rescaled (30 bias units, 12 MIM units) tapsor.opamp's loop model "
                   "puts the crossover 23 % above the core's measured 176 kHz at tt and 27 C, beyond the 20 % allowed")
def test_core_crossover_and_gain_within_prediction(core_run, prediction):
    # The op-amp tests hold these two within 20 % of a Middlebrook bench, and no closer here
    crossover = prediction.crossover_model / core_run["crossover_hz"]
    gain = prediction.loop_gain / 10 ** (core_run["loop_gain_db"] / 20)
    assert crossover == pytest.approx(1, abs=0.2), f"predicted over measured crossover {crossover:.3f}"
    assert gain == pytest.approx(1, abs=0.2), f"predicted over measured loop gain {gain:.3f}"
