Digital auto-zero and gain modes
================================

In digital auto-zero the column converts its own zero on the reset level
before the pixel transfers, and lc_reg stores signal count - reference count
+ 16, saturated at 0 and 1023. The gain modes change only the ramp generator's
step: 0.8, 0.4 and 0.2 V full scale for gains 1, 2 and 4. The datasheet gives
the sequence and the reference windows. The rows of these modes are the
project's own and live in benches/modes.toml, outside CI's clock budget. This
note records their runs, all with the extracted lc_core and the other blocks
as schematics, on the column of commit cb9878d.

Conversions
-----------

``make modes`` ran ``signoff sim benches/modes.toml conv_daz conv_gain4 -j 6
--corner tt,ss_cold,ff_hot``. Each testbench converts the conv testbench's
three levels (960.7, 500.3 and 40.5 LSB of the gain in use) in 128-count
windows, each after its own reference conversion, with rampn 20 mV above the
reset level. The ideal code is floor(L) + 16, with no delay count.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Ideal
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - conv_daz (gain 1)
     - 976, 516, 56
     - 977, 516, 56
     - 977, 516, 56
     - 977, 516, 56
     - daz_code_error met, 1 LSB
   * - conv_gain4 (gain 4)
     - 976, 516, 56
     - 976, 516, 56
     - 977, 516, 56
     - 976, 515, 56
     - gain4_code_error met, 1 LSB
   * - conv_gain2 (gain 2)
     - 976, 516, 56
     - 976, 516, 56
     - 976, 516, 56
     - 977, 516, 56
     - gain2_code_error met, 1 LSB

No conversion raised flag. The base mode reads 972, 511 and 51 at tt on the
same levels (ideal 975, 515 and 55 less the delay count of 4), so the
subtraction takes off the latency of about 4 counts along with the offset.
The testbenches simulate 706 clocks for their three conversions at gains 1
and 2 and 724 at gain 4, against 577 in the base mode, and the column draws
79.7 uW at tt (66.6 uW at ss_cold, 95.2 uW at ff_hot).

Gain 2 (make gain2)
-------------------

``make gain2`` ran ``signoff sim benches/modes.toml conv_gain2 -j 2 --corner
tt,ss_cold,ff_hot``, with the ramp's last step 31 LSB past rampn and the
reference window from count 37 over 20 counts. Its codes are in the table
above: every level within 1 LSB of its ideal at every corner, no flag.

Offset after the subtraction
----------------------------

``make modes`` ran ``signoff sim benches/modes.toml offset_daz -j 6 --corner
tt,ss_cold,ff_hot --samples 20``. The testbench converts a dark pixel on a
ramp of 1/8 LSB (0.098 mV) a clock in both conversions, both windows 45 counts
long around the ramp's zero at count 40. The reference trip, against the ideal
trip, is the column's analog residual. The digital residual is what the
subtraction leaves, (code - 16) times the ramp's step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Digital residual, mean
     - Digital residual, sigma
     - Reference trip, mean
     - Reference trip, sigma
   * - tt
     - -0.093 mV
     - 0.022 mV
     - 0.781 mV
     - 0.259 mV
   * - ss_cold
     - -0.049 mV
     - 0.050 mV
     - 0.669 mV
     - 0.222 mV
   * - ff_hot
     - -0.151 mV
     - 0.050 mV
     - 1.006 mV
     - 0.411 mV

daz_offset_sigma (at most 0.2 mV) is met, at 0.050 mV at worst. The residual
takes only the values -0.195, -0.098 and 0 mV, one to two steps of the ramp, so
its sigma is resolved to about a step. The reference trip's sigma matches the
base mode's offset_sigma row (0.257, 0.248 and 0.415 mV in the sign-off run of
f0832e4), and its mean holds the latency of four clocks on this ramp (0.39 mV).
The offset run first ran with the row's figure misnamed in benches/modes.toml
and no value was judged; the run above is its rerun with the same command.

The residual's mean of -0.151 mV at ff_hot is 0.77 LSB at gain 4. In the
reference-window run below (gain 4, ff_hot, 20 samples) the dark code read 16
on three samples, 1 LSB off on sixteen and 2 LSB off on one. That sample is
open in signoff/pending (gain4_dark_spread).

Reference window at gain 4
--------------------------

``make modes`` ran ``signoff sim benches/modes.toml refwin -j 6 --corner ff_hot
--samples 20 --at gain=4``. The testbench converts a dark pixel in digital
auto-zero at gain 4 with the reference window from count 39 over 26 counts,
and prints where the reference decision fell. A decision on the first count or
in the tail is flagged, and none voids the run.

.. list-table::
   :header-rows: 1

   * - Figure over 20 samples
     - Least
     - Greatest
   * - decision past the ramp's zero
     - 1 count
     - 9 counts
   * - counts from the window's first count
     - 9
     - 17
   * - counts to the window's last count
     - 8
     - 16
   * - flag
     - 0
     - 0

The decisions lie 6.6 counts past the ramp's zero on average with a sigma of
2.1 counts, so four sigma either side (-1.7 to +14.8 counts) lie inside the
window's unflagged counts (-7 to +17). gain4_reference_first and
gain4_reference_last are met.

Rampn's level and the black case
--------------------------------

``make cases`` ran the rampn case in both modes at tt and ss_cold with rampn
moved by 0, +-5 and +-30 mV. The fine ramp steps 0.024 mV a clock, which is
1/32 LSB at gain 1 and 1/8 LSB at gain 4. The case's deck has no gain
parameter: its ramp is this fine step around the trip, and the gain changes
only the ramp generator's step, so the same runs stand for gains 1 and 4 and
no separate gain-4 run of the case was made.

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
     - dramp 0
     - +5 mV
     - -5 mV
     - +30 mV
     - -30 mV
   * - case_rampn, tt
     - trip
     - 0.586
     - 0.610
     - 0.586
     - 0.635
     - 0.562
   * - case_rampn, ss_cold
     - trip
     - 0.439
     - 0.439
     - 0.439
     - 0.464
     - 0.415
   * - case_rampn_daz, tt
     - reference trip
     - 0.513
     - 0.513
     - 0.488
     - 0.537
     - 0.464
   * - case_rampn_daz, tt
     - signal trip
     - 0.586
     - 0.586
     - 0.586
     - 0.610
     - 0.562
   * - case_rampn_daz, tt
     - digital residual
     - -0.073
     - -0.073
     - -0.098
     - -0.073
     - -0.098
   * - case_rampn_daz, ss_cold
     - reference trip
     - 0.391
     - 0.391
     - 0.391
     - 0.415
     - 0.366
   * - case_rampn_daz, ss_cold
     - signal trip
     - 0.415
     - 0.439
     - 0.415
     - 0.439
     - 0.391
   * - case_rampn_daz, ss_cold
     - digital residual
     - -0.024
     - -0.049
     - -0.024
     - -0.024
     - -0.024

All figures are in mV. Every trip and residual moves by at most two 0.024 mV
steps (0.049 mV) from its value at dramp 0, within the 0.05 mV that the case
allows, because both bottom plates return to col at the reset level before azp
closes and reopens.

The black case in digital auto-zero (case_black_daz, tt, rampn at the reset
level) reads 16 for a black pixel and 10 for a pixel 5 mV above its reset
level (ideal 16 and 9), both above 0 and 6 apart, and 57 for 40.5 LSB (ideal
56). The base mode's black case reads 11 and 5.

Noise
-----

The noise testbench prints the digital auto-zero estimate beside the base
mode's. In digital auto-zero the kT/C of Cr and the sample stored on Caz are
common to both conversions and cancel, while the kT/C of Cs and the
comparator's noise at the trip enter twice. With Cs and Cr alike, the two
estimates differ by the Caz term alone. In the clean-clone sign-off run of
commit a8328d9 they read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Base mode
     - Digital auto-zero
   * - tt, 27 C
     - 228.5 uV
     - 227.3 uV
   * - tt, 85 C
     - 257.4 uV
     - 255.8 uV
   * - ss_cold, 27 C
     - 224.3 uV
     - 223.1 uV
   * - ss_cold, 85 C
     - 252.5 uV
     - 250.9 uV

The model testbench of the same run converts its middle level in digital
auto-zero: the model and the transistors read the same code there at every
corner (code_diff_daz_lsb 0), and model_agreement is 0, 1 and 1 LSB at tt,
ss_cold and ff_hot over both modes.
