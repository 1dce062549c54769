Design failures
===============

Each entry is a circuit, logic or testbench that did not work when first run,
with its cause and the fix taken.

Preamplifier gain below 20 with plain current-source loads
    A current-source-loaded NMOS pair at 0.3 V drain-source voltage gave A1 of
    16 to 23, because gm/gds of the short input devices is only 18 to 30 there.
    A weak NMOS cross pair now cancels about half of the output conductance.

Cross pair gain set by a threshold
    The first cross pair had its sources on ground, so its gm followed vcmo minus
    the threshold and A1 ranged from 21 to 48 over the corners. It now shares one
    tail unit with a replica, so its current, and so its gm, follows the bias.

Long cross devices slowed the preamplifier
    Cross devices 12 um long added 33 fF a side and pushed tau1 to 33 ns. They
    were cut to 0.15 x 2 um.

CMFB unit off its mirror ratio
    A vbc unit with its drain at 0.83 V ran 13% high against the diode, which
    moved the output common mode by +29 mV at ff_hot. A cascode at vcmo now holds
    its drain at the sense pairs' tail voltage.

CMFB tails out of saturation at ss_cold
    The sense pairs' tails sat at 0.16 V at 1.08 V and 0 C, and the output common
    mode was 23 mV low. The sense devices were widened for a lower gate-source
    voltage.

CMFB margin with the real second stage
    The loop had 54 degrees with lc_gain2 as its load, which is lighter than the
    28 fF stand-in it was sized on. The PMOS loads were made smaller, which moved
    the pole at their gates up.

Bias mirror ran 13% high at ff_hot
    The first lc_bias copied ibias through a PMOS mirror whose NMOS reference sat
    at 0.82 V against 0.32 V at the input diode. Every tail ran 13% high at ff_hot
    and the cmfb figure failed its tail check. Each bias line is now a filtered
    copy of the input diode's gate, with no DC current in the filter.

Floating nodes pulled down by gmin in the noise testbench
    The top plates were first held for the operating point by 1 TOhm to vcm.
    ngspice's gmin of 1 pS to ground made that a divider, the pair sat at 0.37 V,
    and G read 7.7. The hold resistors are now 10 GOhm.

Auto-zero state missing at power-up in cosimulation
    Verilator sees no falling edge of rst_n when rst_n is already low at time 0,
    so asynchronously reset flops that reset to 1 started at 0 and the auto-zero
    switches were open until the first clock. Every flop of lc_seq now resets to
    0, and the five auto-zero switches are driven from inverted "open" flags, so
    the all-zero start is the auto-zero state.

Ramp generator off its start level before the window
    The counter first loaded the window's start count only at clock 64, three
    clocks after sr closes, so a ramp generator driven by the count sat at the
    previous conversion's last level while Cs was first connected to it. The
    count is now loaded when the conversion starts.
