# Operating point lost at ss, -40 C

**Seen:** The bands bench at ss_hot, -40 C stopped with "Transient op failed, timestep too
small" after gmin and source stepping had failed, every node voltage NaN. It hit band 0 at
vctrl 0.80 V with 1.2/3 um band units, and band 3 at 0.35 V and band 6 at 0.80 V with the
1.25/3 um units. Other corners converged.

**Cause:** The plain Newton start from all-zero node voltages steps into a NaN, and each
homotopy that follows starts from it. A single band unit swept from -2 to 3 V gives no NaN, and
which cases fail moves with the unit's width and length, so no device was found at fault.

**Fix:** The bands bench sets `.option noopiter`, which goes straight to gmin stepping. In
separate operating points of the failing cases, `noopiter`, KLU and `rshunt = 1e12` each
converged, and the plain start failed. Other decks that include the line may need the same option.

**Shown by:** The bands bench at ss_hot, -40 C, and at the crossing corner ss_cold (every operating
point converged with the option, commit 49a4807).
