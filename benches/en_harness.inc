* Enable harness: the carrier benches' sources with the enable measurement

.include "../spice/jabifa_top.spice"

.include "rf_sources.inc"

.include "en_measure.inc"
