* mirror ratio error by a gate sweep, second method
* Written apart from the bench: no current source and no operating point. The reference is
* diode-connected and its gate swept by a voltage source; every output's drain sits at 0.9 V.
* The currents are read where the reference carries 1 uA, by interpolation. The test fills in
* CELL and the models, temperature and netlist.
xdut G D1 D2 D3 G 0 0 {CELL}
Vg G 0 0.8
Vcm VCM 0 0.9
Vm1 VCM D1 0
Vm2 VCM D2 0
Vm3 VCM D3 0
.control
dc Vg 0.6 1.1 0.5m
meas dc vg_ref when i(vg)=-1e-6
meas dc i1 find i(vm1) when i(vg)=-1e-6
meas dc i2 find i(vm2) when i(vg)=-1e-6
meas dc i3 find i(vm3) when i(vg)=-1e-6
let second_e1_pct = (i1 / 1e-6 - 1) * 100
let second_e2_pct = (i2 / 1e-6 - 1) * 100
let second_e3_pct = (i3 / 1e-6 - 1) * 100
let second_vgs = vg_ref
print second_e1_pct
print second_e2_pct
print second_e3_pct
print second_vgs
.endc
