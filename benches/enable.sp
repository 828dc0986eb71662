* JABIFA enable, EN low for 20 ns, high for 200 ns and low for 20 ns, 0 dBm of carrier throughout
.param vdd=1.5 range=1 drive=0 cycles=588 tail=0
.include "en_harness.inc"
.param en_start=0 en_rise=20n en_fall=220n
.end
