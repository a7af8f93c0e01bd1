* 0.5 mA load: an nfet_01v8 mirror at 1:10 on the bench's ammeter node. Below
* about 0.2 V it leaves saturation and falls off as a resistor would, so it never drives VOUT
* below VSS as a current source would once the precharge alone carries the output
.param iload=0.5m
vloadbias loadsupply 0 {vdd}
iloadbias loadsupply loadgate {iload/10}
xloadref loadgate loadgate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadsink sink loadgate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
