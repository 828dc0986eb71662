* JABIFA top level

.include "jabifa_driver.spice"
.include "jabifa_switch.spice"
.include "jabifa_bias.spice"
.include "jabifa_network.spice"

.subckt jabifa_top VPA VDD VSS RFIN RANGE EN RFOUT
xdriver RFIN RANGE EN READY IDRV GA GB RUN PREP VDD VSS jabifa_driver
xswitch D GA GB VCAS RUN VSS CT jabifa_switch
xbias VDD VSS IDRV VCAS RUN READY CT PREP jabifa_bias
xnetwork VPA D RFOUT VSS jabifa_network

* wire loads between blocks
cwire_ga GA VSS 20f
cwire_gb GB VSS 30f
cwire_idrv IDRV VSS 5f
cwire_vcas VCAS VSS 10f
cwire_run RUN VSS 10f
cwire_ready READY VSS 5f
cwire_ct CT VSS 10f
cwire_prep PREP VSS 5f
.ends jabifa_top
