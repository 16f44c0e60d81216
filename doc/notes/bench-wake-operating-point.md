# Wake bench: operating point with en low at ss_cold

The wake and code-step decks of bloss_bias and bloss_vga failed their operating point at ss_cold, every rail and offset, once the acquisition path's idle state and the code-step retrigger were in (gmin and source stepping failed, then the transient operating point with "timestep too small"). With en low, several nodes sit between two off devices, and at -40 C their leakage is too small to define them.

`.option rshunt=1e12` in both decks puts 1 TOhm from every node to ground. It lets the operating point converge and moves the held vint by under 1 uV over the 0.2 us before en rises. The other benches do not need it.

## Runs

`signoff sim signoff/bloss.toml wake --corner ss_cold,tt`, schematic, and the same deck by hand with the option added.
