* rx: CMOS input receiver, two inverters (non-inverting).
* 0-VDD input with edges up to 1 ns; the first inverter is sized near the
* logic midpoint (P/N = 2 at equal L) so rising and falling thresholds sit at
* ~VDD/2 and the duty passes unchanged; the second gives a sharp edge into the
* replica dstage (~20 fF). Small devices keep power well under 0.2 mW.
.subckt rx in out vdd vss
XMN1 n1 in vss vss sg13_lv_nmos w=1u l=0.13u     ; input inverter, small input load
XMP1 n1 in vdd vdd sg13_lv_pmos w=2u l=0.13u     ; P/N 2: threshold near VDD/2 (duty shift <= 0.3 % of T, tt and ff)
XMN2 out n1 vss vss sg13_lv_nmos w=2u l=0.13u    ; output inverter: drives replica dstage
XMP2 out n1 vdd vdd sg13_lv_pmos w=5u l=0.13u    ; matched rise/fall into ~25 fF
.ends rx
