.subckt pwm_cmp avin gnd vsense vc1 vc2 sel_a ib trip armed

* V_C MUX
XMX1N vcs selb vc1 gnd sg13_hv_nmos w=0.3u l=0.45u          ; 5 kOhm gates, switch sizing
XMX1P vcs sel_a vc1 avin sg13_hv_pmos w=1.02u l=0.4u
XMX2N vcs sel_a vc2 gnd sg13_hv_nmos w=0.3u l=0.45u
XMX2P vcs selb vc2 avin sg13_hv_pmos w=1.02u l=0.4u

* BIAS
XMB0 ib ib avin avin sg13_hv_pmos w=7.52u l=0.6u            ; gm/ID 8 at 10 uA
XMT tail ib avin avin sg13_hv_pmos w=22.56u l=0.6u ng=3     ; 30 uA, three unit fingers
XMSL o2 ib avin avin sg13_hv_pmos w=22.56u l=0.6u ng=3      ; 30 uA second-stage load

* INPUT STAGE
* XRDG in the sense side's source makes the pedestal. At the trip both sides carry 15 uA, so the
* comparator trips with V_SENSE about 0.35 V under V_C, and no current is spent on it.
XRDG tail s1 gnd rppd w=0.5u l=34.16u                      ; 17.7 kOhm, 0.345 V with body effect
XMI1 d1 vsense s1 avin sg13_hv_pmos w=33.93u l=0.4u         ; gm/ID 14 at 15 uA
XMI2 o1 vcs tail avin sg13_hv_pmos w=33.93u l=0.4u
XML1 d1 d1 gnd gnd sg13_hv_nmos w=3.23u l=0.45u             ; gm/ID 10 at 15 uA
XML2 o1 d1 gnd gnd sg13_hv_nmos w=3.23u l=0.45u

* SECOND STAGE AND BUFFER
XMS o2 o1 gnd gnd sg13_hv_nmos w=6.46u l=0.45u              ; load diode density at 30 uA
XMOP trip o2 avin avin sg13_hv_pmos w=2.03u l=0.4u
XMON trip o2 gnd gnd sg13_hv_nmos w=0.59u l=0.45u

* BLANKING DELAY
XMAP selb sel_a avin avin sg13_hv_pmos w=2.54u l=0.4u       ; 2 kOhm driver for the RC
XMAN selb sel_a gnd gnd sg13_hv_nmos w=0.74u l=0.45u
XRB selb rc gnd rppd w=0.5u l=46.37u                        ; RC ends 9 ns after the edge at half swing
XCB rc gnd cap_cmim w=18.26u l=18.26u                       ; 0.5 pF
XMDP seld rc avin avin sg13_hv_pmos w=1.02u l=0.4u
XMDN seld rc gnd gnd sg13_hv_nmos w=0.3u l=0.45u
XMEP seldb seld avin avin sg13_hv_pmos w=1.02u l=0.4u
XMEN seldb seld gnd gnd sg13_hv_nmos w=0.3u l=0.45u

* EDGE DETECTOR
* armedn is seldb while sel_a is high and seld while it is low, so it is high from either edge
* of sel_a until the delayed copy catches up.
XMG1N armedn sel_a seldb gnd sg13_hv_nmos w=0.3u l=0.45u
XMG1P armedn selb seldb avin sg13_hv_pmos w=1.02u l=0.4u
XMG2N armedn selb seld gnd sg13_hv_nmos w=0.3u l=0.45u
XMG2P armedn sel_a seld avin sg13_hv_pmos w=1.02u l=0.4u
XMFP armed armedn avin avin sg13_hv_pmos w=1.02u l=0.4u
XMFN armed armedn gnd gnd sg13_hv_nmos w=0.3u l=0.45u

.ends pwm_cmp
