.subckt isense pvin avin gnd gp pvin_k lx_k hs_a sns_a trim4 trim3 trim2 trim1 trim0 ib vsense sns

* SENSE FINGERS
* Trim fingers take gp through an NMOS pass only. While MP is off they are left weakly on, which is
* harmless because the regulating loop then holds their drain at pvin_k.
XMS0 sd gp pvin_k pvin sg13_hv_pmos w=30.24u l=0.4u       ; code 16 width of 36 um (K = 400 on MP) less 16 LSB
XMS1 sd tg0 pvin_k pvin sg13_hv_pmos w=0.36u l=0.4u       ; LSB, 1% of the code 16 width
XMS2 sd tg1 pvin_k pvin sg13_hv_pmos w=0.72u l=0.4u
XMS3 sd tg2 pvin_k pvin sg13_hv_pmos w=1.44u l=0.4u
XMS4 sd tg3 pvin_k pvin sg13_hv_pmos w=2.88u l=0.4u
XMS5 sd tg4 pvin_k pvin sg13_hv_pmos w=5.76u l=0.4u

* TRIM GATE SWITCHES
XMTP0 tg0 trim0 gp gnd sg13_hv_nmos w=0.49u l=0.45u      ; 3 kOhm pass, switch sizing
XMTU0 tg0 trim0 pvin_k pvin sg13_hv_pmos w=1.69u l=0.4u  ; 3 kOhm pull-up, switch sizing
XMTP1 tg1 trim1 gp gnd sg13_hv_nmos w=0.49u l=0.45u
XMTU1 tg1 trim1 pvin_k pvin sg13_hv_pmos w=1.69u l=0.4u
XMTP2 tg2 trim2 gp gnd sg13_hv_nmos w=0.49u l=0.45u
XMTU2 tg2 trim2 pvin_k pvin sg13_hv_pmos w=1.69u l=0.4u
XMTP3 tg3 trim3 gp gnd sg13_hv_nmos w=0.49u l=0.45u
XMTU3 tg3 trim3 pvin_k pvin sg13_hv_pmos w=1.69u l=0.4u
XMTP4 tg4 trim4 gp gnd sg13_hv_nmos w=0.49u l=0.45u
XMTU4 tg4 trim4 pvin_k pvin sg13_hv_pmos w=1.69u l=0.4u

* BIAS
XMB0 ib ib avin avin sg13_hv_pmos w=7.52u l=0.6u         ; gm/ID 8 at 10 uA
XMB1 vbn1 ib avin avin sg13_hv_pmos w=7.52u l=0.6u
XMB2 vbn2 ib avin avin sg13_hv_pmos w=7.52u l=0.6u
XMB3 vbn1 vbn1 gnd gnd sg13_hv_nmos w=6.55u l=1u          ; gm/ID 10 at 10 uA
XMB4 vbp2 vbn1 gnd gnd sg13_hv_nmos w=6.55u l=1u
XMB5 vbn2 vbn2 gnd gnd sg13_hv_nmos w=2.31u l=4u          ; gm/ID 3.5 sets vbn2 near 1.2 V
XMB6 vbp2 vbp2 avin avin sg13_hv_pmos w=9.38u l=4u        ; gm/ID 3.5 sets vbp2 near AVIN - 1.2 V

* FOLDED CASCODE AMPLIFIER
XMT tail vbn1 gnd gnd sg13_hv_nmos w=39.3u l=1u ng=6      ; 60 uA, six unit fingers
XMI1 fold1 lxs tail gnd sg13_hv_nmos w=37.84u l=0.6u      ; gm/ID 16 at 30 uA
XMI2 fold2 sd tail gnd sg13_hv_nmos w=37.84u l=0.6u
XMP1 fold1 ib avin avin sg13_hv_pmos w=45.12u l=0.6u ng=6 ; 60 uA, six unit fingers
XMP2 fold2 ib avin avin sg13_hv_pmos w=45.12u l=0.6u ng=6
XMPC1 casc vbp2 fold1 avin sg13_hv_pmos w=42.38u l=0.4u   ; gm/ID 12 at 30 uA
XMPC2 out vbp2 fold2 avin sg13_hv_pmos w=42.38u l=0.4u
XMNC1 casc vbn2 mir1 gnd sg13_hv_nmos w=10.56u l=0.45u     ; gm/ID 12 at 30 uA
XMNC2 out vbn2 mir2 gnd sg13_hv_nmos w=10.56u l=0.45u
XMN1 mir1 casc gnd gnd sg13_hv_nmos w=10.98u l=1u          ; gm/ID 8 at 30 uA
XMN2 mir2 casc gnd gnd sg13_hv_nmos w=10.98u l=1u

* OUTPUT CASCODE
XMC vsense out sd pvin sg13_hv_pmos w=43.69u l=0.4u ng=5  ; gm/ID 3 at 0.75 mA (300 mA in MP)

* INPUT HOLD
XMH1 lxs gpbb lxm pvin sg13_hv_pmos w=2.54u l=0.4u          ; 2 kOhm, switch sizing
XMH2 lxm hsb lx_k pvin sg13_hv_pmos w=2.54u l=0.4u
XMH3 lxs gpb pvin_k pvin sg13_hv_pmos w=2.54u l=0.4u
XMH4 lxs hs_a pvin_k pvin sg13_hv_pmos w=2.54u l=0.4u
XMH5 sd gpb pvin_k pvin sg13_hv_pmos w=1.02u l=0.4u          ; 5 kOhm idle path for the cascode

* LOGIC
XMGP gpb gp pvin pvin sg13_hv_pmos w=1.02u l=0.4u         ; 5 kOhm inverters, switch sizing
XMGN gpb gp gnd gnd sg13_hv_nmos w=0.3u l=0.45u
XMGP2 gpbb gpb pvin pvin sg13_hv_pmos w=1.02u l=0.4u
XMGN2 gpbb gpb gnd gnd sg13_hv_nmos w=0.3u l=0.45u
XMAP hsb hs_a avin avin sg13_hv_pmos w=1.02u l=0.4u
XMAN hsb hs_a gnd gnd sg13_hv_nmos w=0.3u l=0.45u
XMSP snsb sns_a avin avin sg13_hv_pmos w=1.02u l=0.4u
XMSN snsb sns_a gnd gnd sg13_hv_nmos w=0.3u l=0.45u

* SNS SWITCH
XMSWN sns sns_a vsense gnd sg13_hv_nmos w=1.48u l=0.45u   ; 1 kOhm, switch sizing
XMSWP sns snsb vsense avin sg13_hv_pmos w=5.08u l=0.4u

* R_SENSE
* The rhigh segment cancels the first-order temperature coefficient of the rppd body.
XRS1 vsense rsm gnd rppd w=2u l=8.47u
XRS2 rsm gnd gnd rhigh w=14u l=0.57u

XCC out avin cap_cmim w=7u l=7u
.ends isense
