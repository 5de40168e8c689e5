# First detector assertion delay too short

**Seen:** pd bench at tt, 150 MHz, 50 % duty only: reset_assert_margin_ps = 26.41 for a 2 ps offset, against the 30 ps that DR5 asks.

**Cause:** The first assertion delay (a NAND2 and three L = 0.4 um inverters into the NAND3) exceeded the latches' set delay by too little, because the tie between the two C2MOS nodes regenerates slowly with the taps' 1.1 to 1.5 ns edges and delays the set by about 150 ps.

**Fix:** The middle inverter of the chain is longer (L = 0.45 um in the final chain, after the sharpening inverters added for the 60 % duty case shortened the tie). The assertion margin is then 73 ps at tt and 74 ps at ss_hot.

**Shown by:** pd bench, reset_assert_margin_ps (row dr5_reset_assert) at every corner: 51.47 ps worst (sf_hot) in the sign-off run of commit bccb1dd.
