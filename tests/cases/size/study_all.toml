# ==============================================================================
# bg_por.toml  Sized design of the SKY130 bandgap and POR
# ==============================================================================
# Written by tapsor size from specs/bg_por.toml; do not edit by hand.
# Copied into tests/cases/size from the study over every corner of the sizing study report, section 3.
# Its [ring] table is the one tapsor.size_bandgap writes since the ring was sized.
# The [core] figures r_ratio, tap_fraction_need, current_27c, vref_pred, tc_pred_ppm,
# tc_least_ppm and offset_gain are the analysis figures of the start design.

spec = "specs/bg_por.toml"
n    = 8
vdd  = 1.8
pnp  = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

# ------------------------------------------------------------------------------
# Core, solved at the tt corner
# ------------------------------------------------------------------------------

[core]
r_ratio           = 9.86675
a                 = 18
b                 = 180
quantised_ratio   = 10
quantisation_pct  = 1.35
tap_units         = 18
tap_fraction      = 0.1
tap_fraction_need = 0.1639
branch_current    = 2e-06
current_27c       = 2.001e-06
vref_pred         = 1.23444
tc_pred_ppm       = 23.1
tc_least_ppm      = 22.36
offset_gain       = 14.38

# ------------------------------------------------------------------------------
# Resistor unit segment
# ------------------------------------------------------------------------------

[resistor]
device    = "sky130_fd_pr__res_high_po_2p85"
width_um  = 2.85
length_um = 12.295
unit_ohm  = 1543.6
r3_ohm    = 27786
r1_ohm    = 2.7786e+05

# ------------------------------------------------------------------------------
# Op-amp, lengths and widths in um
# ------------------------------------------------------------------------------

[opamp]
pair_w_um           = 30.32
pair_l_um           = 12.59
pair_fingers        = 8
tail_units          = 3
bias_w_um           = 2
bias_l_um           = 8
source_w_um         = 7.67
source_l_um         = 9.64
source_series       = 2
source_units        = 2
cascode_p_w_um      = 4
cascode_p_l_um      = 1
cascode_n_w_um      = 4
cascode_n_l_um      = 1
mirror_w_um         = 14.48
mirror_l_um         = 15.87
bias_cascode_n_w_um = 0.5
bias_cascode_n_l_um = 8
bias_cascode_p_w_um = 0.5
bias_cascode_p_l_um = 8
driver_w_um         = 57.72
driver_l_um         = 3.29
driver_fingers      = 12
cap_units           = 8
cap_w_um            = 30
cap_l_um            = 30
zero_units          = 3
zero_l_um           = 20

# ------------------------------------------------------------------------------
# Bias branch, lengths and widths in um
# ------------------------------------------------------------------------------

[bias]
resistor_units = 52
resistor_l_um  = 20

# ------------------------------------------------------------------------------
# Start-up, lengths and widths in um
# ------------------------------------------------------------------------------

[startup]
pullup_units    = 6
pullup_l_um     = 80
detector_w_um   = 1
detector_l_um   = 8
detector_series = 8
inverter_w_um   = 0.42
inverter_l_um   = 1
start_w_um      = 1.15
start_l_um      = 16
kick_w_um       = 0.63
kick_l_um       = 17.96

# ------------------------------------------------------------------------------
# Ring oscillator, lengths and widths in um
# ------------------------------------------------------------------------------

[ring]
stages            = 5
resistor_segments = 48
resistor_l_um     = 22
mirror_n_w_um     = 1
mirror_n_l_um     = 4
mirror_p_w_um     = 2
mirror_p_l_um     = 4
stage_n_w_um      = 1
stage_p_w_um      = 1
stage_l_um        = 1
buffer_w_um       = 0.42
buffer_l_um       = 1

# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

[study]
trial   = 17
trials  = 40
failed  = 13
seed    = 7
score   = 0.173395
worst   = "startup at sf, -40 C, ramp 1u: 16.5321 us"
corners = "tt,ss,ff,sf,fs"
temps   = "-40,27,125"
