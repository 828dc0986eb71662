* JABIFA shutdown, EN falling after 50 carrier cycles at one of eight phases, 60 cycles of carrier and 2 ns after
.param vdd=1.5 range=1 drive=0 cycles=60 tail=2n phase=0
.include "en_harness.inc"

* EN falls phase eighths of a period after the 50th cycle
vphase phase_node 0 {phase}
.param en_fall={(50 + phase / 8) / 2.45e9}
.end
