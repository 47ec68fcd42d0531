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
     - 12 in parallel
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
     - 30 in series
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

The operating point at tt, 27 C and 1.8 V is given below. It was printed by ``signoff sim signoff/bg_por.toml op --schematic --corner tt`` at commit f12126f.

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
     - 0.7050
   * - ``gate`` (driver gate)
     - 0.7289
   * - ``pbias``
     - 0.5151
   * - ``tail``
     - 0.2278
   * - ``a1`` (fold)
     - 1.3512
   * - ``bpc`` (PMOS cascode bias)
     - 0.2495
   * - ``bnc`` (NMOS cascode bias)
     - 0.9095
   * - ``m2`` (mirror gate)
     - 0.5952
   * - ``c1`` (mirror drain, output side)
     - 0.2976
   * - ``det`` (detector)
     - 0.1669
   * - ``bg_ready``
     - 1.8000

The branch currents are listed below at tt, 27 C and 1.8 V, and at ff, 125 C and 1.98 V, where the cell draws the most. The second column was printed by ``signoff sim signoff/bg_por.toml op --schematic --corner ff --at temp=125`` at commit f12126f, and both columns add up to the supply current within 0.01 uA.

.. list-table::
   :header-rows: 1

   * - branch
     - tt, 27 C (uA)
     - ff, 125 C (uA)
   * - supply of the cell
     - 11.03
     - 13.98
   * - driver, all of it
     - 4.85
     - 6.84
   * - Q1 branch (R1)
     - 2.00
     - 2.94
   * - bias branch, ``ibias``
     - 0.85
     - 0.96
   * - PMOS source bias, ``pbias``
     - 0.84
     - 0.97
   * - PMOS cascode bias, ``bpc``
     - 0.83
     - 0.96
   * - NMOS cascode bias, ``bnc``
     - 0.84
     - 0.96
   * - PMOS sources, each side
     - 1.66
     - 1.92
   * - tail
     - 2.48
     - 2.63
   * - each input device
     - 1.24
     - 1.31
   * - each folded branch and the mirror
     - 0.42
     - 0.60
   * - detector pull-up
     - 0.35
     - 0.42

The Q2 branch carries the rest of the driver current, 2.00 uA at tt and 2.94 uA at ff, 125 C. The op-amp draws the three bias branches from ``vdd`` (``pbias``, ``bpc`` and ``bnc``) and both PMOS sources, 5.83 uA at tt.

The design equations of ``tapsor.opamp`` (``python -m tapsor.opamp designs/bg_por.toml``) predict a loop DC gain of 89.9 dB, a loop crossover of 130 kHz (217 kHz from the loop model, which adds the tap divider, the mirror doublet and the bias path from VREF), a phase margin of 87° from the loop model and an input-referred offset sigma of 0.265 mV at tt and 27 C. The run of ``tests/test_opamp.py`` at commit f12126f gives a loop gain of 89.6 dB, a crossover of 176 kHz and a phase margin of 78° from a double-injection probe between ``vdrv`` and ``vref``, an offset gain of 14.42 against the predicted 14.38 with 1 mV in series with the input, and an input sigma of 0.226 mV from 40 mismatch samples. The two predicted crossovers are 0.74 and 1.23 times that of the probe, outside the 20 % that the test allows, so its crossover test fails at that commit.

4. Figures over corners
-----------------------

Every bandgap row is given below on the schematic and after extraction, side by side, from two sets of runs at commit 69f4d66, whose design is the present one. The extracted figures come from ``signoff run signoff/bg_por.toml --only spec -v``, which judges every row on the capacitance-only extraction of ``bandgap`` and finished its spec stage in 10 min 51 s on two cores. Every bandgap row was met there, and the rows of the POR and of the whole block have no bench yet. The schematic figures come from ``signoff sim signoff/bg_por.toml BENCH --schematic``, one run for each of the benches tc, dc, startup, psrr, line, loop and noise. Both sets run with ngspice's KLU solver, except for the noise analysis (section 6). Each corner keeps its own supply (tt 1.8 V, ss, sf and fs 1.62 V, ff 1.98 V).

VREF and its box TC are listed below, from ``signoff sim signoff/bg_por.toml tc --schematic`` and from the sign-off run after extraction.

.. list-table::
   :header-rows: 1

   * - corner
     - VREF at 27 C, schematic (V)
     - VREF at 27 C, extracted (V)
     - VREF over temperature, schematic (V)
     - VREF over temperature, extracted (V)
     - box TC, schematic (ppm/K)
     - box TC, extracted (ppm/K)
   * - tt
     - 1.2345
     - 1.2345
     - 1.2301 to 1.2346
     - 1.2301 to 1.2346
     - 22.31
     - 22.31
   * - ss
     - 1.2354
     - 1.2354
     - 1.2311 to 1.2355
     - 1.2311 to 1.2355
     - 21.91
     - 21.90
   * - ff
     - 1.2337
     - 1.2337
     - 1.2292 to 1.2339
     - 1.2292 to 1.2338
     - 23.03
     - 23.03
   * - sf
     - 1.2325
     - 1.2325
     - 1.2279 to 1.2327
     - 1.2279 to 1.2327
     - 23.93
     - 23.93
   * - fs
     - 1.2350
     - 1.2350
     - 1.2307 to 1.2352
     - 1.2307 to 1.2352
     - 22.03
     - 22.03

The extraction moves VREF by at most 3 uV and the box TC by at most 0.005 ppm/K. It is capacitance-only and adds no wiring resistance, so the DC figures stay within microvolts of the schematic's (section 6 gives the wiring resistance of R1, R2 and R3).

The supply current of the cell, printed by the same two tc runs at three temperatures, is listed below. The extraction moves no figure by more than 0.0001 uA.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C, schematic (uA)
     - -40 C, extracted (uA)
     - 27 C, schematic (uA)
     - 27 C, extracted (uA)
     - 125 C, schematic (uA)
     - 125 C, extracted (uA)
   * - tt
     - 9.99
     - 9.99
     - 11.03
     - 11.03
     - 12.06
     - 12.06
   * - ss
     - 8.69
     - 8.69
     - 9.64
     - 9.64
     - 10.61
     - 10.61
   * - ff
     - 11.63
     - 11.63
     - 12.80
     - 12.80
     - 13.98
     - 13.98
   * - sf
     - 8.89
     - 8.89
     - 9.84
     - 9.84
     - 10.82
     - 10.82
   * - fs
     - 10.99
     - 10.99
     - 12.19
     - 12.19
     - 13.45
     - 13.45

The mean, sigma and 3 sigma spread of VREF over the 40 mismatch samples of the dc bench are listed below, from ``signoff sim signoff/bg_por.toml dc --schematic`` and from the sign-off run after extraction, both with the seeds 1 to 40.

.. list-table::
   :header-rows: 1

   * - corner
     - mean VREF, schematic (V)
     - mean VREF, extracted (V)
     - sigma, schematic (mV)
     - sigma, extracted (mV)
     - 3 sigma over mean, schematic (%)
     - 3 sigma over mean, extracted (%)
   * - tt
     - 1.2337
     - 1.2342
     - 3.40
     - 5.06
     - 0.83
     - 1.23
   * - ss
     - 1.2346
     - 1.2351
     - 3.43
     - 5.11
     - 0.83
     - 1.24
   * - ff
     - 1.2329
     - 1.2334
     - 3.37
     - 5.00
     - 0.82
     - 1.22
   * - sf
     - 1.2318
     - 1.2322
     - 3.48
     - 5.10
     - 0.85
     - 1.24
   * - fs
     - 1.2343
     - 1.2347
     - 3.38
     - 5.03
     - 0.82
     - 1.22

The spread is largest at sf, 0.85 % on the schematic and 1.24 % after extraction, against the 2 % allowed. After extraction the sigma is 1.46 to 1.49 times that of the schematic at every corner and the mean is 0.4 mV to 0.5 mV higher, while the tc bench, which draws no mismatch, moves by microvolts only. The extracted netlist gives the input pair as 16 single-finger devices of W = 5 um a side, each with its own mismatch draw, where the schematic holds one 16-finger instance a side, and it splits the other multi-finger devices in the same way. Whether that accounts for the larger spread was not analysed.

The start-up time on the 1 us ramp, from all nodes at 0 V to VREF within 1 % of final after VDD reaches 1.62 V, is listed below in microseconds, from ``signoff sim signoff/bg_por.toml startup --schematic`` and from ``signoff sim signoff/bg_por.toml startup`` on the extraction, both at commit 88e80e0 (the design of commit 69f4d66). On the 100 us ramp VREF settles before VDD reaches 1.62 V at every corner and temperature in both runs, so those cases print 0 us and are left out of the table.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C, schematic (us)
     - -40 C, extracted (us)
     - 27 C, schematic (us)
     - 27 C, extracted (us)
     - 125 C, schematic (us)
     - 125 C, extracted (us)
   * - tt
     - 11.69
     - 11.94
     - 11.50
     - 11.21
     - 11.93
     - 12.51
   * - ss
     - 14.61
     - 14.14
     - 14.76
     - 14.95
     - 15.90
     - 18.12
   * - ff
     - 9.81
     - 10.05
     - 8.39
     - 9.02
     - 6.46
     - 6.74
   * - sf
     - 14.09
     - 14.45
     - 15.40
     - 15.14
     - 15.71
     - 18.21
   * - fs
     - 8.21
     - 9.16
     - 7.84
     - 7.75
     - 9.77
     - 9.29

The slowest is 15.90 us at ss and 125 C on the schematic and 18.21 us at sf and 125 C after extraction (18.12 us at ss and 125 C), 1.8 us below the 20 us allowed. The extraction moves each case by -0.48 us to +2.50 us, and by the most at 125 C at ss and sf. The 20 mismatch samples of the row ``mismatch_startup`` (ss, -40 C, 100 us ramp) all print 0 us in both runs, because each settles before VDD reaches 1.62 V.

The rejection from VDD to VREF at 10 kHz, from an AC run of the psrr bench with 2 pF on VREF, is listed below, from ``signoff sim signoff/bg_por.toml psrr --schematic`` and from the sign-off run after extraction.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C, schematic (dB)
     - -40 C, extracted (dB)
     - 27 C, schematic (dB)
     - 27 C, extracted (dB)
     - 125 C, schematic (dB)
     - 125 C, extracted (dB)
   * - tt
     - 63.9
     - 52.7
     - 59.2
     - 49.9
     - 52.6
     - 45.1
   * - ss
     - 59.4
     - 50.7
     - 53.7
     - 47.1
     - 46.8
     - 41.8
   * - ff
     - 68.3
     - 54.8
     - 63.8
     - 52.1
     - 57.0
     - 47.6
   * - sf
     - 62.9
     - 52.5
     - 55.2
     - 48.1
     - 48.0
     - 42.9
   * - fs
     - 62.4
     - 52.7
     - 56.8
     - 49.3
     - 49.0
     - 43.4

The least is 46.8 dB on the schematic and 41.8 dB after extraction, both at ss and 125 C, against the 40 dB required. At every corner the rejection falls as the temperature rises. The extraction costs 5.0 dB to 13.5 dB, at each corner least at 125 C and most at -40 C. Copies of the schematic run at ss and 125 C with the extracted capacitance from ``gate`` and ``cz`` to ``vss`` added give 44.8 dB, so these two account for 2.0 dB of the 5.0 dB lost there (section 6).

The change of VREF when VDD falls from 1.8 V to 1.45 V, from the line bench, is listed below, from ``signoff sim signoff/bg_por.toml line --schematic`` and from the sign-off run after extraction.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C, schematic (%)
     - -40 C, extracted (%)
     - 27 C, schematic (%)
     - 27 C, extracted (%)
     - 125 C, schematic (%)
     - 125 C, extracted (%)
   * - tt
     - 0.0107
     - 0.0126
     - 0.0127
     - 0.0106
     - 0.0126
     - 0.0123
   * - ss
     - 0.0160
     - 0.0150
     - 0.0116
     - 0.0110
     - 0.0125
     - 0.0125
   * - ff
     - 0.0143
     - 0.0111
     - 0.0104
     - 0.0106
     - 0.0130
     - 0.0126
   * - sf
     - 0.0120
     - 0.0134
     - 0.0105
     - 0.0111
     - 0.0120
     - 0.0119
   * - fs
     - 0.0096
     - 0.0115
     - 0.0112
     - 0.0106
     - 0.0138
     - 0.0138

The greatest is 0.0160 % on the schematic and 0.0150 % after extraction, both at ss and -40 C, against the 1 % allowed. The extraction moves each figure by at most 0.0032 %.

The loop gain, crossover and phase margin, from the loop bench with Tian's probe between ``vdrv`` and ``vref`` and 2 pF on VREF, are listed below, from ``signoff sim signoff/bg_por.toml loop --schematic`` and from the sign-off run after extraction.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - loop gain, schematic (dB)
     - loop gain, extracted (dB)
     - crossover, schematic (kHz)
     - crossover, extracted (kHz)
     - phase margin, schematic (deg)
     - phase margin, extracted (deg)
   * - tt
     - -40
     - 90.8
     - 90.9
     - 231
     - 209
     - 70.3
     - 66.9
   * -
     - 27
     - 89.6
     - 89.7
     - 176
     - 165
     - 78.0
     - 73.7
   * -
     - 125
     - 85.8
     - 85.9
     - 115
     - 109
     - 85.7
     - 82.5
   * - ss
     - -40
     - 89.5
     - 89.7
     - 188
     - 172
     - 75.1
     - 71.5
   * -
     - 27
     - 89.0
     - 89.1
     - 143
     - 134
     - 82.4
     - 78.5
   * -
     - 125
     - 85.7
     - 85.9
     - 91
     - 86
     - 89.4
     - 86.4
   * - ff
     - -40
     - 90.7
     - 90.8
     - 276
     - 253
     - 66.8
     - 62.9
   * -
     - 27
     - 89.5
     - 89.6
     - 218
     - 203
     - 73.4
     - 69.3
   * -
     - 125
     - 85.6
     - 85.6
     - 144
     - 136
     - 81.8
     - 78.5
   * - sf
     - -40
     - 88.9
     - 89.1
     - 215
     - 193
     - 71.0
     - 67.9
   * -
     - 27
     - 88.7
     - 88.8
     - 162
     - 150
     - 80.1
     - 76.1
   * -
     - 125
     - 86.3
     - 86.4
     - 106
     - 101
     - 88.1
     - 84.6
   * - fs
     - -40
     - 89.3
     - 89.5
     - 245
     - 225
     - 69.1
     - 65.6
   * -
     - 27
     - 88.4
     - 88.5
     - 192
     - 179
     - 75.4
     - 71.8
   * -
     - 125
     - 84.1
     - 84.2
     - 119
     - 112
     - 84.4
     - 82.1

The least phase margin is 66.8° on the schematic and 62.9° after extraction, both at ff and -40 C, where the crossover is highest. The row ``phase_margin`` is a stretch row with 55° as its goal, and the design aims at 60° or more. The extraction lowers the crossover by 5 % to 10 % and the phase margin by 2.4° to 4.3° at every corner and temperature, and raises the loop gain by less than 0.2 dB. The extracted netlist holds 1001 fF of wiring between ``gate`` and ``cz`` beside the twelve MIM units. That adds 4.6 % to the 21.8 pF that ``tapsor.opamp`` gives for them and alone would lower the crossover by about 4.4 %. What costs the phase margin was not separated.

The output noise density at 1 kHz is given in section 5 at three temperatures. The row ``noise_1k`` is a stretch row with no limit, run at 27 C only, and prints 1860.3 nV/rtHz on the schematic and 1859.0 nV/rtHz after extraction at tt, from 1552.8 and 1551.7 nV/rtHz at fs to 2557.5 and 2556.6 nV/rtHz at sf.

5. Runs outside sign-off
------------------------

The runs below were made at commit f12126f, and the start-up runs at commit 88e80e0, with ``signoff sim`` on the schematic after ``make build``, which renders the bench-only copy ``bandgap_offset``. The startup, noise and ramp runs were repeated on the extracted ``bandgap`` by the same commands without ``--schematic``. The op and leakage benches read device currents by their instance names in the schematic, and the offset bench uses the bench-only copy, so these three run on the schematic only.

The start-up with an offset in series with the op-amp input is listed below. An offset of 0.96 mV is more than 3 times the predicted input sigma (0.80 mV), and more than 3 sigma if the whole VREF sigma of the dc bench at ss on the schematic (3.43 mV) is taken as op-amp offset through the offset gain of 14.38 (0.71 mV). The VREF sigma at ss after extraction (5.11 mV) gives 1.07 mV in the same way, so the bench was also run with that offset. The commands, run at commit 88e80e0, were ``signoff sim signoff/bg_por.toml startup_offset --schematic --corner ss --at temp=-40 --at ramp=100u,1u --at cload=2p --at vos=-0.96m,0.96m`` and the same with ``--at vos=-1.07m,1.07m``.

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
   * - -1.07 mV
     - 100 us
     - 0
     - 1.2156
   * - +1.07 mV
     - 100 us
     - 0
     - 1.2464
   * - -0.96 mV
     - 1 us
     - 15.06
     - 1.2172
   * - +0.96 mV
     - 1 us
     - 14.34
     - 1.2449
   * - -1.07 mV
     - 1 us
     - 15.10
     - 1.2156
   * - +1.07 mV
     - 1 us
     - 14.31
     - 1.2464

The start devices of a started reference at ff, 125 C and 1.98 V conduct 2.2 pA each (start device into the driver gate, and the kick into ``pbias``), against the 1 nA allowed. The command was ``signoff sim signoff/bg_por.toml leakage --schematic --corner ff --at temp=125``.

The tail of the input pair keeps 0.150 V (0.1504 V) at fs, 125 C and 1.62 V, where the NMOS pair needs the most gate voltage. That is only 0.4 mV above the 0.15 V that the tap was chosen for. The command was ``signoff sim signoff/bg_por.toml op --schematic --corner fs --at temp=125``, and the same bench with ``--corner tt,ss,ff,sf,fs --at temp=-40,27,125`` gives no lower tail voltage. The pair is 80 um wide because at 40 um, with the source lifted above the body and eight fingers, it left only 0.143 V there on an earlier design with the 60-unit bias string.

The startup bench was also run at the other end of the supply range, at commit 88e80e0, with ``signoff sim signoff/bg_por.toml startup --schematic --corner C --at vdd=V --samples 0`` and the same command without ``--schematic`` on the extraction. The worst start-up of each corner is listed below. It is on the 1 us ramp in every case, and at the same temperature on the schematic and after extraction.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - temperature (C)
     - schematic (us)
     - extracted (us)
   * - ss
     - 1.98
     - -40
     - 17.06
     - 16.86
   * - sf
     - 1.98
     - -40
     - 18.26
     - 18.04
   * - fs
     - 1.98
     - -40
     - 9.25
     - 9.61
   * - ff
     - 1.62
     - 125
     - 9.85
     - 9.58
   * - tt
     - 1.62
     - 125
     - 14.00
     - 13.75

Every case stays within 20 us. The slowest is at sf, -40 C and 1.98 V, with 18.26 us on the schematic and 18.04 us after extraction, 1.7 us and 2.0 us below the 20 us of the row ``startup``.

The noise bench was run at three temperatures with ``signoff sim signoff/bg_por.toml noise --schematic --at temp=-40,27,125``. The output noise density at 1 kHz is listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C, schematic (nV/rtHz)
     - -40 C, extracted (nV/rtHz)
     - 27 C, schematic (nV/rtHz)
     - 27 C, extracted (nV/rtHz)
     - 125 C, schematic (nV/rtHz)
     - 125 C, extracted (nV/rtHz)
   * - tt
     - 1850
     - 1849
     - 1860
     - 1859
     - 2060
     - 2056
   * - ss
     - 1785
     - 1785
     - 1819
     - 1818
     - 2062
     - 2059
   * - ff
     - 1889
     - 1888
     - 1882
     - 1880
     - 2046
     - 2042
   * - sf
     - 2622
     - 2622
     - 2558
     - 2557
     - 2595
     - 2592
   * - fs
     - 1481
     - 1480
     - 1553
     - 1552
     - 1893
     - 1891

The extraction moves no figure by more than 4.6 nV/rtHz. The bench has no load on VREF, because the row names none. A copy of the tt, 27 C run folder with 2 pF added on VREF, run with ngspice outside the repository, gave 1860.33 nV/rtHz against 1860.30 nV/rtHz. The hand calculation of ``tests/test_noise.py``, run at commit f12126f at tt and 27 C, gives 1858 nV/rtHz against the bench's 1860 nV/rtHz. It takes the device noise from the operating point, the PNP flicker parameters of the kit and single-branch noise runs of the op-amp devices, and refers each source to VREF with a gain derived from the taps (14.38 for the op-amp input, 11.33 below the Q1 tap, 10.33 below the Q2 tap). Its parts of the noise power are Q1 34.7 % (nearly all of it 1/f noise), the input pair 26.6 %, the eight Q2 units 16.6 %, the NMOS mirror 9.0 %, the PMOS sources 3.7 % and the five sections of R1, R2 and R3 9.4 % together. The input pair alone would give 959 nV/rtHz. In the same run the sum without the PNPs (1297 nV/rtHz) lies 30.3 % below the bench figure, so the test that holds it within 30 % fails at that commit.

VREF against VDD on a slow rising supply sets the low-supply hold of the POR. The ramp bench raises VDD from 0 V at 78 mV/ms, so that it takes 10 ms from 1.2 V to 1.98 V, with no load on VREF. The command was ``signoff sim signoff/bg_por.toml ramp --schematic --at temp=-40,27,125 --at vdd=1.98``. The table below gives, at the three cases that bound the hold, the lowest VDD above which VREF stays within 1 % of its value at 1.8 V, and the highest VDD below 1.45 V at which VREF is still below 0.805 VDD.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - VREF at 1.8 V, schematic (V)
     - VREF at 1.8 V, extracted (V)
     - within 1 % from, schematic (V)
     - within 1 % from, extracted (V)
     - below 0.805 VDD up to, schematic (V)
     - below 0.805 VDD up to, extracted (V)
   * - sf
     - -40
     - 1.2279
     - 1.2279
     - 1.434
     - 1.436
     - 1.410
     - 1.409
   * - ff
     - -40
     - 1.2291
     - 1.2291
     - 1.413
     - 1.425
     - 1.378
     - 1.425
   * - fs
     - 125
     - 1.2312
     - 1.2312
     - 1.240
     - 1.240
     - 0.799
     - 0.798

The same two supplies at every corner and temperature are listed below, as "within 1 % from / below 0.805 VDD up to". At 125 C the second figure lies below 1.2 V. It is read from the same ramp, which starts at 0 V.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C, schematic (V)
     - -40 C, extracted (V)
     - 27 C, schematic (V)
     - 27 C, extracted (V)
     - 125 C, schematic (V)
     - 125 C, extracted (V)
   * - tt
     - 1.406 / 1.371
     - 1.415 / 1.373
     - 1.335 / 1.284
     - 1.342 / 1.285
     - 1.236 / 0.838
     - 1.236 / 0.838
   * - ss
     - 1.396 / 1.368
     - 1.403 / 1.366
     - 1.331 / 1.277
     - 1.332 / 1.276
     - 1.236 / 0.840
     - 1.236 / 0.841
   * - ff
     - 1.413 / 1.378
     - 1.425 / 1.425
     - 1.352 / 1.290
     - 1.351 / 1.292
     - 1.236 / 0.838
     - 1.236 / 0.837
   * - sf
     - 1.434 / 1.410
     - 1.436 / 1.409
     - 1.370 / 1.325
     - 1.371 / 1.326
     - 1.250 / 1.164
     - 1.251 / 1.165
   * - fs
     - 1.386 / 1.330
     - 1.383 / 1.330
     - 1.308 / 1.238
     - 1.308 / 1.235
     - 1.240 / 0.799
     - 1.240 / 0.798

At sf and -40 C VREF rests near 0.84 V between VDD = 1.14 V and 1.33 V and reaches its value only near 1.43 V, on the schematic and after extraction. The POR's hold must therefore last until VDD is above 1.41 V at that corner, and VREF is within 1 % of its value only from 1.434 V on the schematic and 1.436 V after extraction. That is 16 mV and 14 mV below the 1.45 V at which the reset may first be released. After extraction at ff and -40 C, VREF reaches its value near VDD = 1.41 V, then stands near 1.30 V (5.5 % high) between VDD = 1.414 V and 1.425 V, and falls back with a ringing of about 13 us whose lowest sample (1.135 V) lies below 0.805 VDD. That step sets both figures of this case after extraction. The schematic rises at most 1.4 % above its value there, and the cause of the step was not analysed.

6. Limits
---------

The tc bench sweeps temperature in one DC analysis from an operating point with VREF set near 1.23 V, not from a power-up transient. Its guard prints a failing figure when VREF leaves 1.0 V to 1.4 V at any temperature, so a sweep that lands in another state fails. The dc and startup benches reach their started reference by a transient from such an operating point and refuse one that is not still. The start-up run of the startup bench holds its node set at 0 V, so that it starts from all nodes at 0 V.

The psrr, loop and noise benches power the cell up in a transient with uic (VDD rises in 1 us, 60 us in all), which starts VREF at the 1.23 V of their node set, because uic takes a node set for an initial voltage, and every other node at 0 V. They take the operating point of the AC or noise analysis from the same node set. The measure refuses an operating point more than 1 mV from the last VREF of the power-up, or a power-up that does not end still within 1.0 V to 1.4 V, and then prints a failing figure (0 dB, 0°) where the row has a limit. The noise analysis solves its own operating point from the same node set, so the point held against the power-up is that of a separate ``op`` run in the same deck. It runs with ngspice's default solver, because KLU, which sign-off sets for every run, has no noise analysis. The line bench powers up to 1.8 V, lowers VDD to the row's supply, and prints a failing figure when either plateau is outside 1.0 V to 1.4 V or still moves.

The extraction of ``bandgap`` is capacitance-only, so no figure of section 4 includes wiring resistance. ``layout/chain_resistance.py`` in ``make check`` at commit f12126f gives 101.6 ohm of wiring added to R1 in the top cell, most of it at the ``e1`` end, and an error of the ratios R2/R3 and R1/R2 of -0.075 % and +0.034 % against its limit of 0.10 %.

The PSRR is an AC figure at one load of 2 pF. The extraction adds capacitance from the driver gate and from ``cz`` to ``vss``, 24.39 fF and 174.32 fF on the bandgap top cell by ``layout/net_capacitance.py`` in ``make check`` at commit f12126f, against its limits of 30 fF and 1 pF. Copies of the schematic psrr run at ss and 125 C of section 4, with a capacitor added to the copy's netlist and run with ngspice outside the repository in the compatibility mode and with the KLU solver that ``signoff`` sets, are listed below with the extracted figure of the same case.

.. list-table::
   :header-rows: 1

   * - added capacitance
     - PSRR at 10 kHz (dB)
   * - none
     - 46.8
   * - 24.39 fF, gate to ``vss`` (extracted)
     - 44.8
   * - 30 fF, gate to ``vss``
     - 44.4
   * - 50 fF, gate to ``vss``
     - 43.1
   * - 100 fF, gate to ``vss``
     - 40.5
   * - 174.32 fF, ``cz`` to ``vss`` (extracted)
     - 46.8
   * - 1 pF, ``cz`` to ``vss``
     - 44.9
   * - 24.39 fF and 174.32 fF (extracted)
     - 44.8
   * - 30 fF and 1 pF
     - 43.1
   * - 50 fF and 1 pF
     - 42.1
   * - 100 fF and 1 pF
     - 39.8
   * - the extracted cell (section 4)
     - 41.8

The extracted capacitance to ``vss`` costs 2.0 dB at this case, and the other 3.0 dB lost after extraction come from the rest of the extracted netlist, which these copies do not hold. At the limits of ``make check`` (30 fF and 1 pF) the schematic keeps 43.1 dB. The row is judged on the extracted cell, where it keeps 1.8 dB above the 40 dB required.

On the 1 us ramp VREF overshoots to about 0.98 VDD for a few microseconds before it settles, on the schematic and after extraction, which the POR must allow for.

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

The drawn 10-unit array needs 5 columns, wider than the op-amp's devices. It ran over the spines until the spines were moved right of it (a change to the op-amp script that was not kept), and then ``gate`` to ``vss`` rose to 30.08 fF, past the 30 fF budget, and the rejection to 39.58 dB. The 12-unit array of 4 columns and 3 rows keeps to the devices' width and was kept. Its costs are the op-amp's area (8,942 um2 to 13,412 um2) and its supply current (3.19 uA to 5.83 uA at tt and 27 C in ``tapsor.opamp``). With it the worst start-up is 15.9 us on the schematic and 18.2 us after extraction (1 us ramp, section 4), within 20 us. The doubled current also takes headroom. The tail of the input pair keeps 0.150 V at fs, 125 C and 1.62 V (0.172 V before), the start-up at the other supply end takes up to 18.3 us (sf, -40 C, 1.98 V), and on the slow ramp VREF enters its 1 % band only at 1.434 V at sf and -40 C (1.367 V before), 16 mV below the supply at which the reset may first be released (section 5). The start-up time sets the length of the settle timer of the POR, and the later band entry narrows the window of its low-supply hold.

The other rows move little. The extracted wiring capacitance at VREF (41.7 fF to ``vss`` beside the 2 pF load) and at the tap lines does not move the DC figures, and the extraction carries no wiring resistance, whose effect on the ratios is bounded by the chain check of section 7.3. The 3-sigma spread after extraction is larger than on the schematic at every corner. Each finger of the input pair, the mirror and the sources is a device of its own in the extraction and draws its own mismatch, where the schematic has one device per instance. This was seen and not analysed further. The side-by-side tables are in section 4.

8.1 The ratio-one fault after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault ``pnp_ratio_one`` (Q2 cut to one unit in the sized design) is not caught by sign-off after extraction, and it stands in ``signoff/pending``. In the whole ``.ci/run`` on a clean clone at commit 6c10897, its copy of the tc bench gave failing figures at four corners and no figure at ff. With one unit on each side the core has no ratio, and ngspice finds no operating point of it at ff above 30 C. Each temperature of the sweep is a fresh operating point. There, gmin stepping drove the body expression of one res_xhigh_po resistor of the bias string out of range, ngspice printed ``Error: 1.10798e+192, 2 out of range for ^`` and went on to a transient operating point. Sign-off counts a run whose log holds an error as giving no value, and a run without a value is no catch. VREF at -40 C in that run, and its range over the sweep:

.. list-table::
   :header-rows: 1

   * - corner
     - VREF at -40 C (V)
     - VREF over -40 C to 125 C (V)
   * - tt
     - 0.9310
     - 0.9310 to 1.7400
   * - ss
     - 0.9204
     - 0.9093 to 1.5396
   * - ff
     - 0.9487
     - no value (ngspice error)
   * - sf
     - 0.8691
     - 0.8691 to 0.9117
   * - fs
     - 0.9662
     - 0.8821 to 1.2828

The error comes back when that ff deck is run again with the kit's ngspice start-up file, which sets the hsa compatibility mode that the logs of sign-off's runs show, and not without it. Four changes to the bench were tried on copies of the five faulted decks and of the five good ones (ngspice 45 outside the repository). None was kept.

.. list-table::
   :header-rows: 1

   * - change to the tc bench
     - faulted core
     - good core
   * - no gmin stepping (``gminsteps=0``)
     - no error at any corner
     - VREF wanders by up to 0.16 V from the sweep of the default settings, so the good core is no longer judged
   * - dynamic gmin stepping only (``gminsteps=1``)
     - the same error at ff
     - the same figures as the default settings
   * - a 2.5 C temperature step in place of 5 C
     - no error at ff, an error at fs
     - not run
   * - a 1 Tohm shunt at every node (``rshunt=1e12``)
     - no error at any corner
     - VREF moves by 30 uV to 46 uV, from an ideal element at every node of the signed-off block

The last would pass the fault, but it puts an ideal resistor on every node of the block that sign-off judges, so it was not taken. A temperature sweep that starts each point from the one before would stay on the branch that the faulted core follows up to 30 C, but ngspice restarts the operating point at each temperature of a ``dc temp`` sweep. The fault is still caught by the matching check of ``make check`` (``pnp_ratio_one_matching``), and on the schematic it failed ``vref_tc`` before the layout existed (design review R12).
