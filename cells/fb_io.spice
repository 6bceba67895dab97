* 1.8 V feedback divider and type-II network
.subckt fb_io vo inn out gnd
XRtop vo inn gnd rhigh w=0.5u l=18.38u        ; 50 kOhm, 24 uA from the rail
XRbot inn gnd gnd rhigh w=0.5u l=9.19u        ; 1.8 V to 0.6 V
XRz out nz gnd rhigh w=0.5u l=417.58u         ; 1.15 MOhm, 100 kHz crossover from the model's 0.13 A/V
XCz nz inn cap_cmim w=68.34u l=68.34u         ; 7 pF, zero at 20 kHz
XCp out inn cap_cmim w=9.67u l=9.67u          ; 0.14 pF, pole at 1 MHz
.ends fb_io
