* JABIFA aborted wake-up, EN high at 20 ns, low again a given time later for 20 ns, then high for 120 ns, 0 dBm of carrier throughout
.param vdd=1.5 range=1 drive=0 abort=10n tail=0
.param cycles={(60n + abort + 120n) * 2.45e9}
.include "en_harness.inc"

* EN rises at 20 ns, falls the abort time and phase sixteenths of a period
* later, and rises again 20 ns after that
.param phase=0
vabort abort_node 0 {abort}
vphase phase_node 0 {phase}
.param en_start=0 en_rise=20n en_fall={20n + abort + phase / 16 / 2.45e9} en_again={40n + abort + phase / 16 / 2.45e9}
.end
