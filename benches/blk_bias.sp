* bias reference, branch current and start-up from an AVIN ramp
vavin avin 0 pwl(0 0 1u {vdd})
xb avin 0 o1 o2 o3 o4 o5 o6 o7 o8 o9 bias
* each branch into a diode-connected PMOS like its consumer
xd1 o1 o1 avin avin sg13_hv_pmos w=27.5u l=2u ng=3
xd2 o2 o2 avin avin sg13_hv_pmos w=27.5u l=2u ng=3
vm3 avin o3 0
vm4 avin o4 0
vm5 avin o5 0
vm6 avin o6 0
vm7 avin o7 0
vm8 avin o8 0
vm9 avin o9 0
.tran 10n 20u
.control
run
meas tran ib avg i(vm3) from=15u to=20u
meas tran iavin avg i(vavin) from=15u to=20u
let ib_ua = ib * 1e6
let iself_ua = (-iavin - 9 * ib) * 1e6
let iset = 0.95 * ib
meas tran t_set when i(vm3)=$&iset rise=1
let t_set_us = t_set * 1e6
echo "ib_ua = $&ib_ua"
echo "t_set_us = $&t_set_us"
echo "iself_ua = $&iself_ua"
.endc
.end
