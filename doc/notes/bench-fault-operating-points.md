# Benches: the planted faults' operating points at ss_cold

In the clean-clone check on a9af81c three planted faults were not counted as caught, although each made its row fail at the other corners: with the fault applied, the operating point of the servo bench (servo polarity swapped), the clk bench (p2 and p2b swapped) and the powerdown bench (the VGA divider's foot left out) failed or fell back to a transient one at ss_cold, and signoff counts a run with no figure as an error, not as a row that went from pass to fail.

Each bench now puts a shunt on every node: 1 TOhm in the servo bench, 1 GOhm in the clk and powerdown benches, where 1 TOhm (clk) and 10 GOhm (powerdown) were not enough. With them, at ss_cold and with each patch applied to a copy of 8c2f6b9, the servo bench read -92.5 deg, the clk bench 16 order errors and gaps of -8.3 ns, and the powerdown bench 10.99 uA, so each row fails by its figure. Without the patches, at ss_cold, the servo bench read 87.5 deg (and 76.6 deg in acquisition), the clk bench 0 order errors with gaps of 1.021 and 1.100 ns (the same to 1 ps as before, also at ff_cold), and the powerdown bench 0.19 uA, of which about 0.16 uA is the shunts' own current. The other corners were not rerun with the shunts.
