* tload: the standard tap input (doc/blocks.md): one inverter, NMOS 0.5/0.13,
* PMOS 1/0.13, with a small output load of its own (2 fF), so that every tap
* sees the same input load whether its pin goes to a real block or not.
.subckt tload in vdd vss
XMN out in vss vss sg13_lv_nmos w=0.5u l=0.13u   ; standard tap input, NMOS
XMP out in vdd vdd sg13_lv_pmos w=1u l=0.13u     ; standard tap input, PMOS
Xw out vss cparasitic c=2f                       ; its own output wire load
.ends tload
