# Model: Icarus, Verilator and ngspice traps

The model runs in Icarus 13 and Verilator 5.046, and the model benches require both to write the same tables. These are the traps we met while bringing it up, each with its fix.

- Verilator 5.046 rounds `$realtime` to whole time units when it stands inside a product: `$realtime * 1e-9` gave 1e-9 at 1.5 ns, while `$display` of `$realtime` showed 1.5. Every output step then repeated the value of the first. `$realtime` is now copied into a real before any arithmetic, in one function of the model and in the testbench's wait.
- Verilator reads a comment that begins with the word Verilator as a pragma and stops with BADVLTPRAGMA. No comment in the model begins with it.
- Verilator warns that a computed delay may be zero (ZERODLY) and stops. The benches build with `--sched-zero-delay`.
- Icarus 13 cannot switch a `case` on a string and has no string `getc`. The parameter file is matched against names made with `$sformatf`.
- Icarus sees the first value of a 4-state clock as a falling edge at time 0. The model ignores falling edges until the first rising one.
- ngspice's `ac lin 2` from 100 kHz to the IF gave one point only. The VGA deck's second AC run, which adds the IF to its sweep from 1 kHz, uses `ac lin 3` from 2 MHz and appends its three points to the same table.
- The testbench wrote read times with 13 digits, so the last of 4096 reads lay 2 fs beyond the record that conversion::reads searched, and the SFDR bench stopped. Times are now written with 17 digits.

With these fixes the two simulators draw the same jitter and agree to within 9e-13 of full scale over the l1 window and 1.2e-10 over the 4096 reads at tt. The remaining difference is rounding in the time values, which reaches the carrier's phase at 1575 MHz and grows with the length of the run. The benches fail when the two differ by more than 1e-9 of full scale.

The model bench runs both simulators at code 7 only and the other seven codes in Verilator alone, and model_sfdr runs both on the 4096 L1 reads and Verilator alone on the L2C reads and on its top-code gain runs. Every code runs the same model code with its own parameters, so the check at one code still compares every line of the model between the simulators.

## Runs

The Verilator traps were found with small test modules run by hand. The agreement figures are printed by the model and model_sfdr benches at tt (`signoff sim` with the model benches added to a copy of `signoff/bloss.toml`), on the tree of commit 847c3fb with the model files added.
