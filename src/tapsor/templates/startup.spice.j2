* startup.spice  Start-up of the bandgap with its ready flag
* Written by tapsor.netlist from the design's [startup] section; do not edit.

* The detector stack on VREF fights a resistor pull-up, and two inverters
* square its output. While VREF is below the threshold, start is high: the
* start device pulls the driver gate down and the kick pulls the op-amp's
* PMOS bias down, because that bias node charges too slowly on a fast ramp.
.subckt startup vdd vss vref gate pbias bg_ready
* detector
{{ resistor_series("XRPU", "vdd", "det", "vss", pullup_resistor, pullup_l_um, pullup_units) }}
{{ fet_series("XND", "det", "vref", "vss", "vss", "nfet", detector_w_um, detector_l_um, detector_series) }}
* flag and start signal
{{ fet("XNI1", "bg_ready", "det", "vss", "vss", "nfet", inverter_w_um, inverter_l_um) }}
{{ fet("XPI1", "bg_ready", "det", "vdd", "vdd", "pfet", inverter_w_um, inverter_l_um) }}
{{ fet("XNI2", "start", "bg_ready", "vss", "vss", "nfet", inverter_w_um, inverter_l_um) }}
{{ fet("XPI2", "start", "bg_ready", "vdd", "vdd", "pfet", inverter_w_um, inverter_l_um) }}
* start device
{{ fet("XNS", "gate", "start", "vss", "vss", "nfet", start_w_um, start_l_um) }}
* bias kick
{{ fet("XNK", "pbias", "start", "vss", "vss", "nfet", kick_w_um, kick_l_um) }}
.ends startup
