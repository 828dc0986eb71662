* JABIFA enable, EN low for 20 ns, high for 200 ns and low for 20 ns, 0 dBm of carrier throughout
.param vdd=1.5 range=1 drive=0 cycles=588 tail=0
.include "en_harness.inc"

* EN rises phase sixteenths of a period after the 49th cycle, and 1 ps
* more: at 4/16 (tt, -20 C, 1.65 V) EN's corner exactly there stopped
* the solver (timestep too small), and 0.1 ps later it did not
.param phase=0
vphase phase_node 0 {phase}
.param en_start=0 en_rise={(49 + phase / 16) / 2.45e9 + 1p} en_fall=220n
.end
