# Design notes

Each entry is a failure met while building the readout, with its cause and the fix.

## Triangle generator

- A comparator copy drawn wider than its diode (w=4 beside w=2) fell into another model bin and gave a systematic offset of -10 to -14 mV. Every copy is now a separate instance of the diode's own width, and the offset is 0.3 to 1.4 mV.
- A pfet_01v8 needs about 1.0 V of |Vgs| at 100 nA and is off at a quarter of VDD. It shut the diode divider down and left a gap in the comparator's input range at ss_cold. The divider diodes, the comparator's pfet pair and loads, and the generator's pfet mirrors are pfet_01v8_lvt.
- A single-stage OTA in the current reference could not reach the follower's gate at ss_cold or ff_hot. A symmetric OTA with a mirrored output replaced it.
- A pfet switch in the drain of the up mirror (source near VLO) had no gate drive at ss_cold. The switches sit in the mirror sources.
- At ss_cold the tap filter capacitors drew their charge from the taps at power-up, so VLO came up at 0.235 V instead of 0.405 V and the oscillator ran at 2.6 kHz. A copy of each filter returned to VDD now delivers the same charge, and VLO is within 5.5 mV of its level 2 ms after power-up.

## Settled-loop benches

- The first shooting search diverged. Its pre-roll started from an operating point with VCTRL held by an initial condition, but the Miller node sat where the input error put it, so VCTRL jumped away when released and the loop spent the pre-roll clamped. The finite-difference Jacobian of a clamped loop is meaningless, and Newton stepped SNS to 2.2 V. The pre-roll now only brings the fast nodes to their levels, and the search starts from the ideal balance (SNS at VA, VCTRL at the duty R_sen/R_ref), with the integrator moved by shifting the nodes on the output side of the Miller capacitor.
