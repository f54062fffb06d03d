pa_core quiescent point
* The power core alone, with the replica fed from a fixed current and VG2 held
* where the bias block's divider puts it.

.include $ROOT/spice/coil.spice
.include $ROOT/spice/match_out.spice

* Supply and bias
* 150 uA is the replica current that the bias block delivers at tt.
* VG2 follows VDD_PA as the divider does, 2.0 V at 2.5 V.
vpa   VDD_PA 0 {vdd}
vss   VSS 0 0
vsspa VSS_PA 0 0
irep  0 VG1 150u
vvg2  VG2 0 {0.8 * vdd}

* Output match and load
xmatch OUT RFOUT VDD_PA VSS match_out
rload RFOUT 0 50

xdut IN OUT VG1 VG2 VDD_PA VSS VSS_PA pa_core

.options num_threads=1
.control
op
let iq_ma = -i(vpa) * 1e3
let quiescent_mw = -v(vdd_pa) * i(vpa) * 1e3
let vx_v = v(xdut.x)
let body_v = v(xdut.body)
let vg1_v = v(vg1)
print quiescent_mw iq_ma vx_v body_v vg1_v
.endc
.end
