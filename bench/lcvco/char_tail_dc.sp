* tail_mirror enabled against tail voltage, disabled at 0.6 V, and its rppd alone
@MODELS@
.include @NETLIST@

* enabled, tail swept
VDD vdd 0 @VDD@
VEN en 0 @VDD@
VTAIL tail 0 0.4
XON tail en vdd 0 tail_mirror

* disabled, tail held at 0.6 V
VDDOFF vddoff 0 @VDD@
VENOFF enoff 0 0
VTAILOFF tailoff 0 0.6
XOFF tailoff enoff vddoff 0 tail_mirror

* reference resistor alone at 1 V
VRES res 0 1
XRES res 0 0 rppd w=@RES_W@ l=@RES_L@ b=@RES_B@

.control
set num_threads=1
dc VTAIL 0.2 0.6 0.05
let tail_on = -i(vtail)
let supply_on = -i(vdd)
let bias_on = v(xon.bias)
let tail_off = -i(vtailoff)
let supply_off = -i(vddoff)
let resistance = -1 / i(vres)
set wr_singlescale
set wr_vecnames
wrdata dc.txt tail_on supply_on bias_on tail_off supply_off resistance
quit
.endc
.end
