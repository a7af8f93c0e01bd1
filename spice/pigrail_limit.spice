* pigrail_limit: sense divider of the limited driver supply

* VLIM / 3.91 against the 0.45 V reference puts the limit at 1.76 V. 1.5 Mohm of res_high_po
* draws 1.2 uA. The top capacitor and the comparator's 1 pF input make the same ratio, so that
* each cycle's reading follows VLIM at once rather than through the divider's 0.4 us
.subckt pigrail_limit VLIM VSS LIMFB
xtop VLIM LIMFB VSS sky130_fd_pr__res_high_po w=0.35 l=1164
xbottom LIMFB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=400
xspeedup VLIM LIMFB sky130_fd_pr__cap_mim_m3_1 w=13 l=13
.ends pigrail_limit
