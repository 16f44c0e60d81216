# Model: the VGA deck's operating point at ss_cold

In the clean-clone check on a9af81c the model's VGA deck (eight copies of bloss_vga, one a code) lost its operating point at ss_cold. Dynamic and true gmin stepping and source stepping failed, ngspice fell back to a transient operating point, and a later analysis stopped with "Transient op failed, timestep too small". The model and model_sfdr benches then failed at ss_cold, and with them model_agreement, model_sfdr_stretch, model_gain and model_sfdr_l2c there.

The reworked VGA has nodes between two off devices while it runs: the idle acquisition pair, whose gates are held at vss and sources at vdd, and parts of the code-step retrigger. The eight copies' code pins are tied to the rails, so several such nodes sit in every copy. The servo, cmfb and l1 benches were not affected.

A 1 TOhm shunt on every node (`.option rshunt=1e12`, 1 pA a volt) gave a converged operating point by dynamic gmin stepping, with vint at 0.788 V in every copy. With it, `signoff sim signoff/bloss.toml model --corner ss_cold` gave model_agreement 0.111 dB and model_sfdr at ss_cold gave model_gain 27.82 dB, SFDR 55.45 dB at L1 and 52.33 dB at L2C, and a wake-up time of 1.80 us, on the tree of cb22569, schematic VGA, track-and-hold extracted. The other four corners were not rerun with the shunt.
