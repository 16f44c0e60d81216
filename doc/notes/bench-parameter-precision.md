# Run parameters written with six digits

The first sfdr run was refused by its own coherence check: 33.0027 cycles in 128 samples instead of 33. The deck passed the carrier to the post script with `echo $&fin`, which ngspice formats with six significant digits (1.57547E+09 for 1575.46875 MHz).

The decks now write their parameters with `print ... > file`, which uses ngspice's numdgt setting (ten digits under sign-off), and the reader accepts the `name = value` form. The same run, read again with the exact carrier, gave 56.9 dB at tt.

## Runs

The sfdr run was `signoff sim signoff/bloss.toml sfdr --corner tt` on the schematic of commit 3edcfc6, and the 56.9 dB came from its own data read again by the corrected post script.
