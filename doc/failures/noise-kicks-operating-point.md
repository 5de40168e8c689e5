# The kick transient found no operating point at sf_hot

**Seen:** noise bench at sf_hot in the whole sign-off run of commit dac0c99, the first run with
the extracted tap load: the kick transient's operating point failed after gmin and source
stepping ("trouble with node rin"), so the bench gave no rj at that corner. The other four
corners, and sf_hot with the schematic tap load, converged.

**Cause:** A convergence failure of Newton's method in the kick deck, which holds two lines, a
reference copy and two output paths, with three standard tap inputs on every tap. With the extracted tap load (its junction
areas and perimeters) the iteration from the starting guess does not settle at sf_hot. Raising
the iteration limits and the gmin and source steps did not help.

**Fix:** The kick deck adds 1 TOhm from every node to ground (`.option rshunt=1e12`), and the
operating point then converges by dynamic gmin stepping. The rest of the bench's decks are
unchanged.

**Shown by:** noise bench at sf_hot (rj_ps 1.805 ps with the shunt), and at tt, where rj_ps is 2.1513 ps with the shunt and without it (the whole run of commit dac0c99).
