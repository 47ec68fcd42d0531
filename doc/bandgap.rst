..
   ==============================================================================
   bandgap.rst  Datasheet of the bandgap core
   ==============================================================================

bandgap
=======

1. Design
---------

``bandgap`` is the amplified ΔVBE reference of the core sizing report. Q1 and the eight Q2 units of ``pnp_array`` carry equal currents set by R1 and R2 of ``res_array``, and R3 (a = 14 units) carries the ΔVBE of the two. The op-amp holds the taps of R1 and R2 equal. Its inputs sit 24 of the 138 units of R1 and R2 above the emitters, which lifts the common mode of the NMOS input pair by 0.174 of VREF - VBE. A PMOS common-source driver feeds VREF, the core and the bias branch.

The op-amp is a folded cascode. The NMOS input pair folds into PMOS current sources near ``vdd``, and a low-voltage NMOS cascode mirror takes the output, the driver gate, to within 0.3 V of ``vss``. The compensation capacitor runs from the driver gate to ``vdd`` through a zero resistor, so the driver's source-gate voltage follows the supply above the dominant pole. Every op-amp current is mirrored from one bias branch fed from VREF through a res_high_po resistor, so the core and the op-amp share one zero-current state.

The start-up circuit senses VREF with a stack of eight NMOS devices against a resistor pull-up, and two inverters square the result. While VREF is below the threshold (0.87 V to 1.0 V over the corners at their own supply), the start device pulls the driver gate down and a second device, the bias kick, pulls the PMOS source bias of the op-amp down. The kick is needed because that node carries the gates of six large PMOS units and is otherwise charged only by the small bias current on a fast supply ramp. Above the threshold both devices are off and ``bg_ready`` is high.

The pins are listed below.

.. list-table::
   :header-rows: 1

   * - pin
     - description
   * - ``vdd``
     - supply, 1.62 V to 1.98 V
   * - ``vss``
     - ground, substrate and PNP collectors
   * - ``vref``
     - top of R1 and R2, and the output of the reference
   * - ``vdrv``
     - driver drain, joined to ``vref`` by the level above (by node name in every bench)
   * - ``bg_ready``
     - high once VREF is above the detector threshold and the start devices are off

2. Devices
----------

The devices of ``opamp``, ``startup`` and ``bias`` are listed below, from the sized design. A unit in series is a stack of that many devices of the given L, because the kit's MOS bins stop at L = 20.2 um. Units in parallel are repeated instances. Every MOS carries its drain and source areas and perimeters.

.. list-table::
   :header-rows: 1

   * - device
     - function
     - type
     - W (um)
     - L (um)
     - fingers
     - units
   * - XN1, XN2
     - input pair
     - nfet_01v8
     - 80
     - 9
     - 16
     - 1 each
   * - XNT
     - tail
     - nfet_01v8
     - 2
     - 8
     - 1
     - 3 in parallel
   * - XNB0
     - bias diode
     - nfet_01v8
     - 2
     - 8
     - 1
     - 1
   * - XNB1, XNB2
     - sinks of the PMOS bias diodes
     - nfet_01v8
     - 2
     - 8
     - 1
     - 1 each
   * - XP1, XP2
     - sources of the fold
     - pfet_01v8
     - 10
     - 12
     - 1
     - 2 in parallel, each 2 in series
   * - XPB0
     - source bias diode (``pbias``)
     - pfet_01v8
     - 10
     - 12
     - 1
     - 2 in series
   * - XPB2
     - source of the NMOS cascode bias
     - pfet_01v8
     - 10
     - 12
     - 1
     - 2 in series
   * - XPB1
     - PMOS cascode bias diode
     - pfet_01v8
     - 0.5
     - 8
     - 1
     - 1
   * - XNBC
     - NMOS cascode bias diode
     - nfet_01v8
     - 0.5
     - 8
     - 1
     - 1
   * - XP3, XP4
     - folded cascodes
     - pfet_01v8
     - 4
     - 1
     - 1
     - 1 each
   * - XN5, XN6
     - mirror cascodes
     - nfet_01v8
     - 4
     - 1
     - 1
     - 1 each
   * - XN3, XN4
     - mirror
     - nfet_01v8
     - 8
     - 16
     - 1
     - 1 each
   * - XPD
     - driver
     - pfet_01v8
     - 40
     - 2
     - 8
     - 1
   * - XC
     - compensation, driver gate to ``cz``
     - cap_mim_m3_1
     - 30
     - 30
     -
     - 8 in parallel
   * - XRZ
     - zero resistor, ``cz`` to ``vdd``
     - res_high_po_0p35
     - 0.35
     - 20
     -
     - 2 in series
   * - XRB
     - bias string, VREF to ``ibias`` (cell ``bias``)
     - res_high_po_0p35
     - 0.35
     - 20
     -
     - 60 in series
   * - XRPU
     - detector pull-up
     - res_xhigh_po_0p35
     - 0.35
     - 80
     -
     - 8 in series
   * - XND
     - detector stack
     - nfet_01v8
     - 1
     - 8
     - 1
     - 8 in series
   * - XNI1, XPI1, XNI2, XPI2
     - inverters
     - nfet_01v8, pfet_01v8
     - 0.42
     - 1
     - 1
     - 1 each
   * - XNS
     - start device, driver gate to ``vss``
     - nfet_01v8
     - 1
     - 20
     - 1
     - 1
   * - XNK
     - bias kick, ``pbias`` to ``vss``
     - nfet_01v8
     - 1
     - 20
     - 1
     - 1

3. Operating point
------------------

The operating point at tt, 27 C and 1.8 V is given below. It was printed by ``signoff sim signoff/bg_por.toml op --schematic --corner tt`` at commit ce8d8f2 for the node voltages and at commit 50fb5f5 for the branch currents.

The node voltages are listed below.

.. list-table::
   :header-rows: 1

   * - node
     - voltage (V)
   * - ``vref``
     - 1.2345
   * - ``e1`` (Q1 emitter)
     - 0.6978
   * - ``e2`` (Q2 emitters)
     - 0.6433
   * - ``tap1``, ``tap2`` (op-amp inputs)
     - 0.7911
   * - ``ibias``
     - 0.6567
   * - ``gate`` (driver gate)
     - 0.7342
   * - ``pbias``
     - 0.5850
   * - ``tail``
     - 0.2491
   * - ``a1`` (fold)
     - 1.4565
   * - ``bpc`` (PMOS cascode bias)
     - 0.4144
   * - ``bnc`` (NMOS cascode bias)
     - 0.8097
   * - ``m2`` (mirror gate)
     - 0.5625
   * - ``c1`` (mirror drain, output side)
     - 0.2377
   * - ``det`` (detector)
     - 0.1669
   * - ``bg_ready``
     - 1.8000

The branch currents are listed below at tt, 27 C and 1.8 V, and at ff, 125 C and 1.98 V, where the cell draws the most. The second column was printed by ``signoff sim signoff/bg_por.toml op --schematic --corner ff --at temp=125`` at commit 50fb5f5, and both columns add up to the supply current within 0.01 uA.

.. list-table::
   :header-rows: 1

   * - branch
     - tt, 27 C (uA)
     - ff, 125 C (uA)
   * - supply of the cell
     - 8.00
     - 10.56
   * - driver, all of it
     - 4.46
     - 6.40
   * - Q1 branch (R1)
     - 2.00
     - 2.94
   * - bias branch, ``ibias``
     - 0.46
     - 0.53
   * - PMOS source bias, ``pbias``
     - 0.46
     - 0.54
   * - PMOS cascode bias, ``bpc``
     - 0.46
     - 0.53
   * - NMOS cascode bias, ``bnc``
     - 0.46
     - 0.54
   * - PMOS sources, each side
     - 0.91
     - 1.06
   * - tail
     - 1.36
     - 1.55
   * - each input device
     - 0.68
     - 0.77
   * - each folded branch and the mirror
     - 0.23
     - 0.29
   * - detector pull-up
     - 0.35
     - 0.42

The Q2 branch carries the rest of the driver current, 2.00 uA at tt and 2.94 uA at ff, 125 C. The op-amp draws the three bias branches from ``vdd`` (``pbias``, ``bpc`` and ``bnc``) and both PMOS sources, 3.19 uA at tt.

The design equations of ``tapsor.opamp`` (``python -m tapsor.opamp designs/bg_por.toml``) predict a loop DC gain of 89.0 dB, a loop crossover of 113 kHz (135 kHz from the loop model, which adds the tap divider, the mirror doublet and the bias path from VREF), a phase margin of 77° and an input-referred offset sigma of 0.293 mV at tt and 27 C. The runs of ``tests/test_opamp.py`` at commit ce8d8f2 give a loop gain of 88.9 dB, a crossover of 123 kHz and a phase margin of 68° from a double-injection probe between ``vdrv`` and ``vref``, an offset gain of 14.42 against the predicted 14.38 with 1 mV in series with the input, and an input sigma of 0.285 mV from 40 mismatch samples.

4. Figures over corners
-----------------------

The tables of this section come from the ``signoff run signoff/bg_por.toml`` of ``.ci/run`` on a clean clone of commit ce8d8f2, which ended in 756 s with SIGNOFF OPEN (run folders under ``build/signoff/bg_por/spec``). The PSRR and loop tables come from the same run on a clean clone of commit 50fb5f5, and the line table from the same run on a clean clone of commit e5f29b7, where the benches start from a power-up. Both gave the same tc, dc and startup figures as commit ce8d8f2. Every figure is on the schematic, because the layout is not drawn yet. Each corner keeps its own supply (tt 1.8 V, ss, sf and fs 1.62 V, ff 1.98 V).

VREF, its box TC from the tc bench and its 3 sigma spread from the 40 mismatch samples of the dc bench are listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - VREF at 27 C (V)
     - least VREF (V)
     - greatest VREF (V)
     - box TC (ppm/K)
     - 3 sigma over mean (%)
   * - tt
     - 1.2345
     - 1.2301
     - 1.2346
     - 22.4
     - 1.04
   * - ss
     - 1.2354
     - 1.2311
     - 1.2356
     - 22.0
     - 1.05
   * - ff
     - 1.2337
     - 1.2292
     - 1.2339
     - 23.1
     - 1.03
   * - sf
     - 1.2325
     - 1.2279
     - 1.2327
     - 24.0
     - 1.07
   * - fs
     - 1.2350
     - 1.2307
     - 1.2352
     - 22.1
     - 1.02

The supply current of the cell, printed by the tc bench at three temperatures, is listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C (uA)
     - 27 C (uA)
     - 125 C (uA)
   * - tt
     - 7.03
     - 8.00
     - 9.07
   * - ss
     - 6.17
     - 7.04
     - 8.00
   * - ff
     - 8.23
     - 9.33
     - 10.56
   * - sf
     - 6.29
     - 7.15
     - 8.10
   * - fs
     - 7.91
     - 9.03
     - 10.29

The start-up time of the startup bench, from all nodes at 0 V to VREF within 1 % of final after VDD reaches 1.62 V, is listed below in microseconds. On the 100 us ramp VREF settles before VDD reaches 1.62 V at every corner and temperature.

.. list-table::
   :header-rows: 1

   * - corner
     - 1 us, -40 C
     - 1 us, 27 C
     - 1 us, 125 C
     - 100 us, -40 C
     - 100 us, 27 C
     - 100 us, 125 C
   * - tt
     - 9.1
     - 9.1
     - 7.7
     - 0.0
     - 0.0
     - 0.0
   * - ss
     - 11.7
     - 10.9
     - 11.1
     - 0.0
     - 0.0
     - 0.0
   * - ff
     - 6.9
     - 7.5
     - 8.0
     - 0.0
     - 0.0
     - 0.0
   * - sf
     - 13.1
     - 11.9
     - 12.3
     - 0.0
     - 0.0
     - 0.0
   * - fs
     - 5.8
     - 7.8
     - 9.4
     - 0.0
     - 0.0
     - 0.0

The 20 mismatch samples of the row ``mismatch_startup`` (ss, -40 C, 100 us ramp) all print 0 us, because each settles before VDD reaches 1.62 V.

The rejection from VDD to VREF at 10 kHz, from an AC run of the psrr bench with 2 pF on VREF, is listed below. The least is 45.9 dB at ss and 125 C against the 40 dB required. At every corner the rejection falls as the temperature rises.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C (dB)
     - 27 C (dB)
     - 125 C (dB)
   * - tt
     - 62.1
     - 57.5
     - 51.7
   * - ss
     - 56.9
     - 51.9
     - 45.9
   * - ff
     - 66.7
     - 62.1
     - 56.3
   * - sf
     - 58.5
     - 52.9
     - 46.7
   * - fs
     - 60.1
     - 55.1
     - 48.6

The change of VREF when VDD falls from 1.8 V to 1.45 V, from the line bench, is listed below. The greatest is 0.0133 % at sf and -40 C against the 1 % allowed.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C (%)
     - 27 C (%)
     - 125 C (%)
   * - tt
     - 0.0121
     - 0.0116
     - 0.0115
   * - ss
     - 0.0125
     - 0.0093
     - 0.0112
   * - ff
     - 0.0103
     - 0.0119
     - 0.0109
   * - sf
     - 0.0133
     - 0.0109
     - 0.0115
   * - fs
     - 0.0104
     - 0.0111
     - 0.0111

The loop gain, crossover and phase margin, from the loop bench with Tian's probe between ``vdrv`` and ``vref`` and 2 pF on VREF, are listed below. The least phase margin is 60.4° at ff and -40 C, where the crossover is highest. The row ``phase_margin`` is a stretch row with 55° as its goal, and the design aims at 60° or more.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - loop gain (dB)
     - crossover (kHz)
     - phase margin (deg)
   * - tt
     - -40
     - 89.5
     - 145
     - 64.8
   * - 
     - 27
     - 88.9
     - 123
     - 68.1
   * - 
     - 125
     - 86.9
     - 95
     - 71.7
   * - ss
     - -40
     - 88.9
     - 118
     - 68.8
   * - 
     - 27
     - 88.5
     - 99
     - 72.2
   * - 
     - 125
     - 86.6
     - 76
     - 75.7
   * - ff
     - -40
     - 89.4
     - 182
     - 60.4
   * - 
     - 27
     - 88.8
     - 154
     - 63.7
   * - 
     - 125
     - 86.7
     - 121
     - 67.3
   * - sf
     - -40
     - 88.2
     - 126
     - 68.3
   * - 
     - 27
     - 88.1
     - 105
     - 71.9
   * - 
     - 125
     - 86.6
     - 81
     - 75.3
   * - fs
     - -40
     - 88.7
     - 169
     - 60.5
   * - 
     - 27
     - 88.1
     - 144
     - 64.0
   * - 
     - 125
     - 85.7
     - 110
     - 69.0

The output noise density at 1 kHz at 27 C is given in section 5 with the other temperatures. The row ``noise_1k`` is a stretch row with no limit, run at 27 C only, and prints 1985 nV/rtHz at tt, from 1687 at fs to 2656 at sf.

5. Runs outside sign-off
------------------------

The runs below were made with ``signoff sim`` on the schematic after ``make build``, which renders the bench-only copy ``bandgap_offset``. The offset, leakage, tail and supply-end runs were made at commit ce8d8f2, and the noise and ramp runs at commit 50fb5f5.

The start-up with an offset in series with the op-amp input is listed below. The offset of 0.96 mV is 3 sigma if the whole VREF sigma of the dc bench at ss (4.6 mV) is taken as op-amp offset through the offset gain of 14.38, which is more than the 0.88 mV of 3 times the predicted input sigma. The command was ``signoff sim signoff/bg_por.toml startup_offset --schematic --corner ss --at temp=-40 --at ramp=100u,1u --at cload=2p --at vos=-0.96m,0.96m``.

.. list-table::
   :header-rows: 1

   * - offset
     - ramp
     - start-up (us)
     - final VREF (V)
   * - -0.96 mV
     - 100 us
     - 0
     - 1.2172
   * - +0.96 mV
     - 100 us
     - 0
     - 1.2449
   * - -0.96 mV
     - 1 us
     - 12.15
     - 1.2172
   * - +0.96 mV
     - 1 us
     - 11.20
     - 1.2449

The start devices of a started reference at ff, 125 C and 1.98 V conduct 2.2 pA each (start device into the driver gate, and the kick into ``pbias``), against the 1 nA allowed. The command was ``signoff sim signoff/bg_por.toml leakage --schematic --corner ff --at temp=125``.

The tail of the input pair keeps 0.172 V at fs, 125 C and 1.62 V, where the NMOS pair needs the most gate voltage, against the 0.15 V that the tap was chosen for. The command was ``signoff sim signoff/bg_por.toml op --schematic --corner fs --at temp=125``. The pair is 80 um wide because at 40 um, with the source lifted above the body and eight fingers, it left only 0.143 V there.

The startup bench was also run at the other end of the supply range, with ``signoff sim signoff/bg_por.toml startup --schematic --corner C --at vdd=V --samples 0``. The worst start-up of each corner is listed below. Every case stays within 20 us, and the slowest is the 1 us ramp at sf, -40 C and 1.98 V.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - worst start-up (us)
     - where
   * - ss
     - 1.98
     - 13.34
     - 1 us ramp, -40 C
   * - sf
     - 1.98
     - 14.68
     - 1 us ramp, -40 C
   * - fs
     - 1.98
     - 8.66
     - 1 us ramp, 125 C
   * - ff
     - 1.62
     - 8.80
     - 1 us ramp, 125 C
   * - tt
     - 1.62
     - 8.25
     - 1 us ramp, -40 C

The noise bench was run at three temperatures with ``signoff sim signoff/bg_por.toml noise --schematic --at temp=-40,27,125`` at commit 50fb5f5. The output noise density at 1 kHz is listed below. The bench has no load on VREF, because the row names none. A run of the deck with 2 pF added, outside the repository, gave 1985.26 nV/rtHz against 1985.23 nV/rtHz at tt and 27 C. The hand calculation of ``tests/test_noise.py`` at tt and 27 C gives 1981 nV/rtHz against the bench's 1985 nV/rtHz. It takes the device noise from the operating point, the PNP flicker parameters of the kit and single-branch noise runs of the op-amp devices, and refers each source to VREF with a gain derived from the taps (14.38 for the op-amp input, 11.33 below the Q1 tap, 10.33 below the Q2 tap). Its parts of the noise power are Q1 30.5 % (nearly all of it 1/f noise), the input pair 29.8 %, the eight Q2 units 14.6 %, the NMOS mirror 10.9 %, the PMOS sources 6.0 % and the five sections of R1, R2 and R3 8.2 % together. The input pair alone would give 1081 nV/rtHz.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C (nV/rtHz)
     - 27 C (nV/rtHz)
     - 125 C (nV/rtHz)
   * - tt
     - 1928
     - 1985
     - 2215
   * - ss
     - 1874
     - 1958
     - 2229
   * - ff
     - 1958
     - 1993
     - 2185
   * - sf
     - 2681
     - 2656
     - 2746
   * - fs
     - 1571
     - 1687
     - 2004

VREF against VDD on a slow rising supply sets the low-supply hold of the POR. The ramp bench raises VDD from 0 V at 78 mV/ms, so that it takes 10 ms from 1.2 V to 1.98 V, with no load on VREF. The command was ``signoff sim signoff/bg_por.toml ramp --schematic --at temp=-40,27,125 --at vdd=1.98`` at commit 50fb5f5. The table below gives, at the three cases that bound the hold, the lowest VDD above which VREF stays within 1 % of its value at 1.8 V, and the highest VDD below 1.45 V at which VREF is still below 0.805 VDD.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - VREF at 1.8 V (V)
     - VREF within 1 % from (V)
     - VREF below 0.805 VDD up to (V)
   * - sf
     - -40
     - 1.2279
     - 1.367
     - 1.340
   * - ss
     - -40
     - 1.2311
     - 1.332
     - 1.301
   * - fs
     - 125
     - 1.2313
     - 1.239
     - 0.796

The same two supplies at every corner and temperature are listed below, as "within 1 % from / below 0.805 VDD up to". At 125 C the second figure lies below 1.2 V. It is read from the same ramp, which starts at 0 V.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C (V)
     - 27 C (V)
     - 125 C (V)
   * - tt
     - 1.337 / 1.302
     - 1.260 / 1.199
     - 1.237 / 0.834
   * - ss
     - 1.332 / 1.301
     - 1.258 / 1.200
     - 1.237 / 0.836
   * - ff
     - 1.341 / 1.304
     - 1.265 / 1.211
     - 1.239 / 0.833
   * - sf
     - 1.367 / 1.340
     - 1.288 / 1.243
     - 1.236 / 0.873
   * - fs
     - 1.305 / 1.259
     - 1.238 / 1.162
     - 1.239 / 0.796

At sf and -40 C VREF rests near 0.84 V between VDD = 1.13 V and 1.29 V and reaches its value only near 1.36 V. The POR's hold must therefore last until VDD is above 1.34 V at that corner, which is below the 1.45 V at which the reset may first be released.

6. Limits
---------

The tc bench sweeps temperature in one DC analysis from an operating point with VREF set near 1.23 V, not from a power-up transient. Its guard prints a failing figure when VREF leaves 1.0 V to 1.4 V at any temperature, so a sweep that lands in another state fails. The dc and startup benches reach their started reference by a transient from such an operating point and refuse one that is not still.

The psrr, loop and noise benches power the cell up from all nodes at 0 V (VDD rises in 1 us, 60 us in all) and take the operating point of the AC or noise analysis from the node set. The measure refuses an operating point more than 1 mV from the last VREF of the power-up, or a power-up that does not end still within 1.0 V to 1.4 V, and then prints a failing figure (0 dB, 0°) where the row has a limit. The noise analysis solves its own operating point from the same node set, so the point held against the power-up is that of a separate ``op`` run in the same deck. The line bench powers up to 1.8 V, lowers VDD to the row's supply, and prints a failing figure when either plateau is outside 1.0 V to 1.4 V or still moves.

The PSRR is an AC figure at one load of 2 pF with the driver gate as drawn on the schematic. The layout adds capacitance from the driver gate and from ``cz`` to ``vss``, which lowers it. Copies of the psrr run at ss and 125 C with a capacitor added inside the bandgap cell (run with ngspice outside the repository, in the compatibility mode that ``signoff`` sets) are listed below. The budget of the layout plan (30 fF from the gate to ``vss`` and 1 pF from ``cz``) leaves 1.3 dB, so the layout must keep both well under it, and the row must be checked on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - added capacitance
     - PSRR at 10 kHz (dB)
   * - none
     - 45.9
   * - 30 fF, gate to ``vss``
     - 42.4
   * - 50 fF, gate to ``vss``
     - 40.7
   * - 100 fF, gate to ``vss``
     - 37.5
   * - 1 pF, ``cz`` to ``vss``
     - 43.8
   * - 30 fF and 1 pF
     - 41.3
   * - 50 fF and 1 pF
     - 39.9
   * - 100 fF and 1 pF
     - 37.0

The bandgap top cell is not drawn yet, so no row is checked after extraction. The extracted capacitance of the op-amp's gate and ``cz`` to ``vss`` stays inside the budget (section 7). On the 1 us ramp VREF overshoots nearly to VDD for a few microseconds before it settles, which the POR must allow for.

7. Layout
---------

Every cell is drawn by a Magic script under ``layout/`` with the PDK's device generators, from the sizes that ``tapsor.netlist`` writes to ``build/layout/CELL.params.tcl``, so ``make build`` redraws a resized design without an edit to the scripts. Each cell carries its own substrate taps. Its ports leave it on metal2 pins at its edge, outside its guard ring, and are labelled there in its top cell.

7.1 Cells
~~~~~~~~~

The op-amp is drawn in rows under its MIM capacitor. Its NMOS devices sit inside a p+ ring on ``vss`` and its PMOS devices in an n-well with an n+ ring on ``vdd``, and the matched devices are interdigitated between dummies as listed below (A and B are the two devices of a pair, D a dummy). The dummies are in the schematic too, with every terminal on ``vss`` or ``vdd``.

.. list-table::
   :header-rows: 1

   * - row
     - devices
     - order
   * - NMOS 1
     - mirror XN3 and XN4, one finger each (W/L 4/16), then the cascodes XN5 and XN6
     - D A B B A D
   * - NMOS 2 to 5
     - input pair XN1 and XN2, two-finger units of W/L 5/9, 8 units each, then the bias and tail devices
     - D ABBA D, D BAAB D, D ABBA D, D BAAB D
   * - PMOS 1
     - bias sources XPB0 and XPB2, XPB1, the cascodes XP4 and XP3, and the driver XPD as one 8-finger device
     - none matched
   * - PMOS 2
     - fold sources XP1 and XP2, each unit a stack of two devices drawn as one two-finger device with its middle diffusion left open
     - D A B B A D

The twelve MIM units of 30 um by 30 um stand in 4 columns and 3 rows above the devices, which use metal 1 and 2 only. The metal 3 bottom plate is ``cz`` and the metal 4 top plate is ``gate``. The zero resistor sits beside the rows. Every port leaves its metal1 spine on metal2 at one of its own tracks, chosen so that the pins lie at least 1.5 um apart on the right edge.

In ``startup`` the NMOS devices and the pull-up sit inside a p+ ring on ``vss``, and the inverters' PMOS devices sit in an n-well with an n+ ring on ``vdd``. Its ports leave the bottom edge on metal2, ``vref`` from the detector gates above the last detector. The bias string is drawn in rows of equal length inside its own p+ ring, with a dummy unit at each row end, which are also in the schematic with every terminal on ``vss``. Its 30 units make one row. The ports ``vref`` and ``ibias`` leave the ring on metal2.

The resistor array carries its chain ends on metal2 straps beside the first and the last row (the resistor array report, section 4). The straps of ``vref`` and ``e1`` run on below the ring to pins at the bottom edge, and those of ``tap1``, ``tap2`` and ``e2`` above it to pins at the top edge. The ``e2`` strap, the outermost, is widened to the edge of the lane band because it carries the branch current of R3 along the whole last row. ``y`` joins R2b and R3 inside the array and keeps its label on its strap.

7.2 Top cell
~~~~~~~~~~~~

``layout/bandgap.tcl`` places the five cells and wires them from the pins that it reads from their GDS, so the floorplan follows a resized design. The resistor array sits at the lower left with its chain starts below it and its chain ends above it on the right. The op-amp stands above the array with its pins facing the two tap lines, which rise from the array straight to the op-amp's inputs. A column right of a routing channel holds, from the top, the start-up (turned so that its pins face the channel) level with the op-amp's top, the PNP array below it, and the bias string on the array's bottom line. One p+ ring with metal1 on ``vss`` runs around the whole cell. The n-wells are those of the op-amp and the start-up, each inside its own n+ ring on ``vdd``.

The wiring runs vertically on metal2 and horizontally on metal3, joined by via2 at each bend, so two nets only cross. The script refuses to write a layout in which two nets come closer than 0.3 um on metal2 or 0.4 um on metal3. Metal4 and metal5 are not used in the top cell, which keeps them off the resistor array and the MIM capacitor. The nets are listed below.

.. list-table::
   :header-rows: 1

   * - net
     - route
   * - ``e2``
     - 2 um wide, from the array's ``e2`` pin up into the channel above the array, down the channel and onto the PNP array's plate on metal3
   * - ``e1``
     - from the Q1 landing on metal3, down the channel and along the channel below the array to the ``e1`` pin
   * - ``tap1``, ``tap2``
     - up beside the op-amp from the array's pins to ``inp`` and ``inn``
   * - ``vref``
     - the port on a metal2 extension of the array's ``vref`` pin, then along the channel below the array to the bias string and up the channel to the start-up's detector
   * - ``vdrv``
     - from the op-amp's ``out`` down the channel and along the channel below the array, ending 0.7 um beside the ``vref`` port
   * - ``gate``, ``pbias``
     - from the op-amp across the channel to the start-up
   * - ``ibias``
     - from the top of the bias string up the channel to the op-amp
   * - ``vdd``, ``bg_ready``
     - up the channel through the top ring to pins above it
   * - ``vss``
     - the op-amp's pin on metal3 to the top ring's right side, with a via stack onto the start-up's ring on the way, the PNP array's ring on metal3 to the same side, and metal1 straps from the rings of the array and the bias string down to the bottom side

``vdrv`` stays a pin of its own, as the schematic has it, so the level above joins it to ``vref`` and the loop bench breaks the loop between them. The five ports are labelled on metal in the top cell: ``vdd`` and ``bg_ready`` on metal2 above the ring, ``vss`` on the ring, and ``vref`` and ``vdrv`` on metal2 below the array.

7.3 Figures
~~~~~~~~~~~

The cells are listed below, with the figures of ``signoff run signoff/bg_por.toml --only drc,lvs,pex,rebuilt -v`` after ``make build`` of ``designs/bg_por.toml`` at commit f12126f. Every cell is free of drc violations in the PDK's KLayout deck and in Magic's full rules, its ports come in the configured order, and its committed schematic equals the built one.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - area (um2)
     - lvs
     - pex wiring
   * - ``pnp_array``
     - 34.9 x 34.9
     - 1,215
     - 25 devices, 3 ports
     - 15.8 fF
   * - ``res_array``
     - 159.3 x 168.7
     - 26,867
     - 308 devices, 7 ports
     - 1858 fF, 1936 resistors (``rc``)
   * - ``opamp``
     - 139.4 x 96.2
     - 13,412
     - 55 devices, 8 ports
     - 2692 fF
   * - ``startup``
     - 88.2 x 24.2
     - 2,136
     - 22 devices, 6 ports
     - 65.7 fF
   * - ``bias``
     - 30.1 x 30.6
     - 921
     - 32 devices, 3 ports
     - 25.1 fF
   * - ``bandgap``
     - 217.4 x 285.8
     - 62,135
     - 442 devices, 5 ports
     - 4818 fF

The cells add up to 44,551 um2, and the top cell with its channels and ring to 62,135 um2. The block row of 0.04 mm2, which also holds the POR and the ring, cannot be met with the 2.85 um resistor unit. The narrow 1.41 um unit, whose dense array is 9,904 um2, was not taken because of its spread (the resistor array report, section 2). The area row is judged once ``bg_por`` exists.

The extracted capacitance that costs PSRR is measured by ``layout/net_capacitance.py`` in ``make check``, on capacitance-only Magic extractions of ``opamp`` and of the flat ``bandgap``, in which the top cell labels ``gate`` and ``cz``. With ``make check`` at commit f12126f the op-amp alone has 20.82 fF from ``gate`` to ``vss`` and 174.06 fF from ``cz`` to ``vss``, and the top cell 24.39 fF and 174.32 fF (limits 30 fF and 1 pF). The 3.6 fF that the top cell adds to ``gate`` is its route to the start-up. The pex netlist of the same run gives the same two figures for the top cell.

The wiring that enters the ratios of the core is bounded by ``layout/chain_resistance.py`` on the array alone and on the top cell. On the top cell it measures each path from the ``vref`` port to the emitters and adds the top cell's wiring to that of the array. The figures of ``make check`` at commit f12126f are listed below, where the wiring of ``e1`` and ``e2`` includes the PNP array's own spokes.

.. list-table::
   :header-rows: 1

   * - part
     - wiring (ohm)
   * - ``vref``, port to the array's pin
     - 0.38
   * - ``vref``, shared by R1 and R2 and charged once more to each
     - 1.00
   * - ``e1``, array pin to Q1's emitter
     - 101.25
   * - ``e2``, array pin to the eight Q2 emitters
     - 5.49
   * - R1, R2 and R3 in all
     - 1747.97, 1656.63 and 188.63

The errors on the ratios are -0.0750 % on R2/R3 and +0.0338 % on R1/R2, against -0.0550 % and -0.0017 % for the array alone, each within 0.1 %. ``e1`` is the largest term, but it sits in series with 268 kohm. The whole paths driven with 1 uA in ngspice on the check's own resistance extraction of the top cell agree with its solver within 0.08 ohm.

8. After extraction
-------------------

Every row of the bandgap is judged on the capacitance-only extraction of the top cell. The first extraction of the drawn cell, with the op-amp as it stood then (60 bias units, 8 MIM units), met every binding row but ``psrr``, which fell from 45.9 dB on the schematic to 38.99 dB at ss and 125 C and to 39.64 dB at sf and 125 C (``signoff run signoff/bg_por.toml --only spec -v`` at commit 909754f with the solver setting of commit d40f5ff). The phase margin fell from 60.4° to 56.96° at ff and -40 C. The capacitance from ``gate`` to ``vss`` was 23.2 fF, inside the 30 fF of the layout plan, so that budget alone did not hold the row.

The cause was found by removing groups of extracted capacitors from a copy of the failing run (ss, 125 C, ngspice outside the repository). The results are listed below. The supply reaches the first stage through many small couplings. ``cz`` follows ``vdd`` at 10 kHz, because the zero resistor is small against the capacitor there, so every coupling from ``cz`` to a node of the NMOS side injects supply. Couplings between the fold nodes, the tail and the tap lines add more, partly in opposite senses.

.. list-table::
   :header-rows: 1

   * - capacitors of the extraction
     - PSRR at 10 kHz (dB)
   * - none (the schematic)
     - 45.95
   * - all
     - 39.01
   * - all but ``gate`` to ``vss`` (23.2 fF)
     - 40.64
   * - all but ``cz`` to ``m2``, the mirror gate (22.5 fF)
     - 40.57
   * - all but both of these
     - 42.55
   * - all but every coupling between two nodes of the op-amp other than the supplies
     - 41.83
   * - every coupling of ``cz`` but those to ``gate`` and ``vdd`` at a quarter, as a bottom plate on metal4 would give
     - 39.84

The loop gain at 10 kHz sets the rejection, so the compensation alone cannot mend it within the phase margin, and a bigger op-amp current alone costs phase margin. Scaling the op-amp's current and its capacitor up together keeps the crossover and makes the fixed wiring small against both. The attempts are listed below, each at the corner where the first extraction was worst. Those marked as edits changed the extracted netlist of the failing run (MIM devices added or removed, zero resistor units added, bias units shorted), and the last two are drawn layouts run through ``signoff sim signoff/bg_por.toml psrr`` and ``loop``.

.. list-table::
   :header-rows: 1

   * - attempt
     - PSRR at ss, 125 C (dB)
     - phase margin at ff, -40 C (deg)
   * - first drawn op-amp: 8 MIM units, zero resistor of 2 units, 60 bias units
     - 39.01
     - 56.95
   * - edit: 6 MIM units
     - 40.06
     - 41.78
   * - edit: zero resistor of 3 units
     - 38.96
     - 59.90
   * - edit: 50 bias units
     - 40.38
     - 53.69
   * - edit: 45 bias units, zero resistor of 3 units
     - 41.10
     - 49.41
   * - edit: 10 MIM units, 40 bias units
     - 41.05
     - 60.74
   * - edit: 12 MIM units, 30 bias units
     - 42.10
     - 62.36
   * - drawn: 10 MIM units in 5 columns, 40 bias units
     - 39.58
     - 60.12
   * - drawn: 12 MIM units in 4 columns and 3 rows, 30 bias units (kept)
     - 41.79
     - 62.92

The drawn 10-unit array needs 5 columns, wider than the op-amp's devices. It ran over the spines until the spines were moved right of it (a change to the op-amp script that was not kept), and then ``gate`` to ``vss`` rose to 30.08 fF, past the 30 fF budget, and the rejection to 39.58 dB. The 12-unit array of 4 columns and 3 rows keeps to the devices' width and was kept. Its costs are the op-amp's area (8,942 um2 to 13,412 um2), its supply current (3.19 uA to 5.83 uA at tt and 27 C in ``tapsor.opamp``) and the start-up time, whose worst case moves from 13.1 us (sf, -40 C) to 16.7 us on the schematic and 16.4 us after extraction (1 us ramp), still within 20 us. The slower start-up will lengthen the settle timer of the POR.

The other rows move little. The extracted wiring capacitance at VREF (41.7 fF to ``vss`` beside the 2 pF load) and at the tap lines does not move the DC figures, and the extraction carries no wiring resistance, whose effect on the ratios is bounded by the chain check of section 7.3. The 3-sigma spread after extraction is larger than on the schematic at every corner. Each finger of the input pair, the mirror and the sources is a device of its own in the extraction and draws its own mismatch, where the schematic has one device per instance. This was seen and not analysed further. The side-by-side tables are in section 4.
