* JABIFA power-down with +6 dBm of carrier at RFIN, 30 carrier cycles, every node saved for the stress measurement
.param vdd=1.5 range=1 drive=6 cycles=30 tail=0
.include "../spice/jabifa_top.spice"
.include "rf_sources.inc"
rload rfout 0 50
.param en_start=0 en_rise=1 en_fall=2

.save all

.control
run
write stress.raw
rusage all
.endc
.end
