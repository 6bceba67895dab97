* 1.2 V feedback divider and type-II network
.subckt fb_core vo inn out gnd

* DIVIDER
* Identical rppd units in one row, in the order below: 2 top over 2 bottom, common centroid,
* a dummy at each end. 100 kOhm draws 12 uA from the rail.
XRdum1 gnd gnd gnd rppd w=2u l=193.19u         ; dummy, tied to gnd
XRtop1 vo mt gnd rppd w=2u l=193.19u           ; 25 kOhm unit, 0.09% sigma
XRbot1 inn mb gnd rppd w=2u l=193.19u
XRbot2 mb gnd gnd rppd w=2u l=193.19u
XRtop2 mt inn gnd rppd w=2u l=193.19u
XRdum2 gnd gnd gnd rppd w=2u l=193.19u         ; dummy, tied to gnd

* TYPE-II NETWORK
XRz out nz gnd rhigh w=0.5u l=167.03u         ; 0.45 MOhm, 40 kHz crossover from the model's 0.13 A/V
XCz nz inn cap_cmim w=144.4u l=144.4u         ; 31 pF, zero at 11 kHz
XCp out inn cap_cmim w=15.28u l=15.28u        ; 0.35 pF, pole at 1 MHz
.ends fb_core
