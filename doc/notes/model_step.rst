Model step check
================

The real-number model integrates with a fixed step. Its switching times do not depend on the step, because the comparator's crossing is interpolated inside the step and each leg reports the fraction of the step that it spends in each state. Every continuous state is still integrated by a rule of first order, so each figure must move by no more than 0.05 dB or 0.002 points of THD+N when the step is halved.

Failure
-------

With a 1 ns step for every run, halving the step moved ripple rejection at 1 kHz (65% duty, 200 mV peak to peak) from 93.76 to 93.57 dB, and a quarter step gave 93.47 dB. The change halved with each halving of the step, as a first-order error does. At 10 kHz the same halving moved the figure by 0.02 dB, and THD+N and the output power at 1% THD+N by less than 0.00001 points and 0.07 mW.

Cause
-----

Below about 5 kHz the load ripple in the model is only 0.2 to 5 µV, and it grows in proportion to the ripple frequency instead of with its cube, so a path outside the loop's suppression sets it there. That path was not traced. A small ripple on int1's mean output, which the loop does not regulate, would behave so, and the step's first-order error would move it. A 2% change of a 2 µV ripple is 0.19 dB.

Fix
---

Ripple runs take a 0.25 ns step, and tone runs keep 1 ns. `make model-step-check` runs each figure at its step and at half of it.

.. list-table:: Step check on the model at typical (2026-12-24, commit eed845e, model, tests/cases/model_params_tt.txt)
   :header-rows: 1

   * - Figure
     - Step
     - At the step
     - At half the step
   * - psrr at 10 kHz, 65% duty
     - 0.25 ns
     - 63.648 dB
     - 63.653 dB
   * - psrr at 1 kHz, 65% duty
     - 0.25 ns
     - 93.475 dB
     - 93.435 dB
   * - psrr at 100 Hz, 65% duty
     - 0.25 ns
     - 113.133 dB
     - 113.100 dB
   * - THD+N at 1 kHz, 50 mW
     - 1 ns
     - 0.001575%
     - 0.001567%
   * - THD+N at 1 kHz, 150 mW
     - 1 ns
     - 0.002195%
     - 0.002182%
   * - output power at 1% THD+N, 1 kHz
     - 1 ns
     - 274.20 mW
     - 274.14 mW
