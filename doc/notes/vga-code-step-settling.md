# VGA servo: settling after a code step

A step of the gain code from 0 to 7 with 14 mV at the VGA input raises the pair's effective gm about sixteen times, so the offset that the servo had cancelled at code 0 reappears at the output, and vint must move by about 0.2 V. With the integrator alone (48 mV/us, 80 kHz unity gain) the code-step bench took 6.8 to 7.0 us at tt, 8.8 to 8.9 us at ss_cold, 8.3 to 8.8 us at ss_hot and 5.3 to 5.9 us at the fast corners to bring the output offset within 30 mV.

We let a change of any code bit restart the acquisition timer. Each bit is compared with a copy delayed by an rppd and MIM (about 4 ns), and the XOR pulls the timer's capacitor low through a 4u NMOS, so that the servo acquires again for about 1.5 us. A step then settles in 0.14 to 0.32 us over the corners and both polarities (0.20 us at tt, 0.32 us at ss_cold), against 3 us. During that time the IF response has its high-pass corner near 700 kHz, which matters only to a receiver that changes the code while it tracks.

The first comparison was a static CMOS XOR. With a bit at 1, one node of its pull-down sat between two off devices, and the cmfb bench's operating point failed at ss_cold (gmin and source stepping both failed). A transmission-gate XOR passes the delayed bit or its complement, whichever the bit selects, so that its output is always driven. The cmfb bench then read 108.6 deg at ss_cold, and the code-step figures did not move.

## Runs

`signoff sim signoff/bloss.toml code_step` at the five corners, schematic, on the working tree before 9c88279, without the retrigger, and on b09e01f, and `signoff sim signoff/bloss.toml cmfb code_step` at the five corners with the transmission-gate XOR.
