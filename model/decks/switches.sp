* SUPPLIES
Vpvin pvin 0 {vdd}
Vvc1 vc1 0 1.2
Vvc2 vc2 0 1.8
Vhigh high 0 {vdd}

* ONE STAGE A SWITCH
* Each copy has one switch driven on and 100 mA forced through it in the direction of its
* phase. The floating side gets 100 kOhm to ground so that the operating point is defined.
Xmp pvin 0 lx_p y_p vc1 vc2 0 0 0 high 0 pk_p lk_p yk_p pwr_stage
Ip lx_p 0 0.1
Ryp y_p 0 100k

Xmn pvin 0 lx_n y_n vc1 vc2 high high 0 high 0 pk_n lk_n yk_n pwr_stage
In lx_n 0 0.1
Ryn y_n 0 100k

Xma pvin 0 lx_a y_a vc1 vc2 high 0 high high 0 pk_a lk_a yk_a pwr_stage
Ia 0 y_a 0.1
Rla lx_a 0 100k

Xmb pvin 0 lx_b y_b vc1 vc2 high 0 0 0 0 pk_b lk_b yk_b pwr_stage
Ib 0 y_b 0.1
Rlb lx_b 0 100k

Xmf pvin 0 lx_f y_f vc1 vc2 high 0 0 high high pk_f lk_f yk_f pwr_stage
If 0 y_f 0.1
Rlf lx_f 0 100k

.control
op
let drop_mp = v(pvin) - v(lx_p)
let drop_mn = -v(lx_n)
let drop_ma = v(y_a) - v(vc1)
let drop_mb = v(y_b) - v(vc2)
let drop_mf = v(y_f)
echo "switch_current = 0.1"
echo "drop_mp = $&drop_mp"
echo "drop_mn = $&drop_mn"
echo "drop_ma = $&drop_ma"
echo "drop_mb = $&drop_mb"
echo "drop_mf = $&drop_mf"
.endc
