* tload: standard tap input
.subckt tload in vdd vss
XMN out in vss vss sg13_lv_nmos w=1u l=0.8u    ; long NMOS: its Vt mismatch dominates the threshold
XMP out in vdd vdd sg13_lv_pmos w=4u l=0.5u    ; P/N sized for a threshold near VDD/2 at long L
.ends tload
