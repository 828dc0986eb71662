* JABIFA EN pulse, EN low for a given width after 40 carrier cycles, then high for 120 ns, 0 dBm of carrier throughout
.param vdd=1.5 range=1 drive=0 width=10n tail=0
.param cycles={40 + (width + 120n) * 2.45e9}
.include "en_harness.inc"

* EN falls after the 40th cycle and rises again after the width
vwidth width_node 0 {width}
.param en_fall={40 / 2.45e9} en_again={40 / 2.45e9 + width}
.end
