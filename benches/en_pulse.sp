* JABIFA EN pulse, EN low for a given width after 40 carrier cycles, then high for 120 ns, 0 dBm of carrier throughout
.param vdd=1.5 range=1 drive=0 width=10n tail=0
.param cycles={40 + (width + 120n) * 2.45e9}
.include "en_harness.inc"

* EN falls phase sixteenths of a period after the 40th cycle and rises again after the width
.param phase=0
vwidth width_node 0 {width}
vphase phase_node 0 {phase}
.param en_fall={(40 + phase / 16) / 2.45e9} en_again={(40 + phase / 16) / 2.45e9 + width}
.end
