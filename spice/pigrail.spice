* pigrail: 1.8 V to trimmed 0.9 V switched-capacitor rail

.subckt pigrail VIN VOUT VSS CLK VREF EN RST_N TRIM0 TRIM1 TRIM2 TRIM3
xphase VIN VSS CLK fire cki ckd pha phb vlim pigrail_phase
xcore VIN VOUT VSS pha phb pre_n lim_n vlim run pigrail_core
xlimit VIN VSS cki limfb VREF limit_low lim_n pigrail_limcomp
xlimfb vlim VSS limfb pigrail_limit
xcomp VIN VSS cki fb VREF below below_n pigrail_comp
xdivider VOUT VSS tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 fb pigrail_divider
xctrl VIN VSS ckd RST_N EN below TRIM0 TRIM1 TRIM2 TRIM3 fire tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 pre_n run pigrail_ctrl

* wire estimates
cwfb fb VSS 5f
cwbelow below VSS 5f
cwfire fire VSS 10f
cwcki cki VSS 10f
cwckd ckd VSS 5f
cwlimfb limfb VSS 5f
cwlimn lim_n VSS 5f
cwrun run VSS 10f
.ends pigrail
