* Second simulation of the mirror ratio error (tests/mirror_ratio.test), written apart from
* the bench xschem/tb_mirror.sch and by another method: every device of the mirror is
* diode-connected, each through its own ammeter from the common node G, so all drains sit at
* V(G) with no follower; one ideal source feeds ITOT = 1 uA x (sum of fingers) / (the
* reference's fingers), so the reference carries 1 uA as in the bench. The test fills in
* CELL, the .lib line, temperature, the netlist and ITOT.
* Prints second_error_pct = worst over the outputs of |Iout / (ratio * Iref) - 1| * 100.
xdut D0 D1 D2 G 0 0 {CELL}
Itot 0 G {ITOT}
Vm0 G D0 0
Vm1 G D1 0
Vm2 G D2 0
.control
op
let iref = i(vm0)
let e1 = abs(i(vm1) / ({R1} * iref) - 1) * 100
let e2 = abs(i(vm2) / ({R2} * iref) - 1) * 100
let second_error_pct = (e1 + e2 + abs(e1 - e2)) / 2
let second_iref_ua = iref * 1e6
print second_error_pct
print second_iref_ua
.endc
