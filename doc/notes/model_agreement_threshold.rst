Model agreement near the trip point
===================================

model_agreement first ran at code 3 with the threshold 45 mV above rest on a 12 us train (seed 7).
At tt it gave 12 spikes against the model's 12, each within one clock cycle, but the transistor
run took 16.6 minutes after its trapezoidal attempt stopped at the first firing decision, which
is over the 12 minutes allowed at slow_cold. The train was cut to 7 us and the threshold lowered
to 25 mV to keep more than 10 spikes.

At 25 mV, with the clocked runs stepped as in the design note "Logic state jumps in clocked
runs", the three corners gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Spikes
     - Model spikes
     - count_error_pct
     - Accepted points
     - Wall time
   * - tt
     - 13
     - 14
     - 7.7
     - 35247
     - 575 s
   * - slow_cold
     - 13
     - 14
     - 7.7
     - 33828
     - 654 s
   * - fast_hot
     - 14
     - 14
     - 0
     - 35907
     - 572 s

The row was met, but each spike of the train follows its third pulse, and three pulses at 5 MHz
lift vmem only 25.6 mV at slow_cold, where q / C is 9.1 mV. The trip point (threshold plus
0.8 mV) then lay 0.6 mV under the membrane. The transistor neuron's first spikes came two
cycles after the model's at slow_cold and one cycle after at tt, and from the sixth spike on the
two records drifted apart against the input. In the model a
trip point 1.5 mV higher cut the slow_cold count from 14 to 11.

The threshold is now 23 mV, between the 21 mV that two pulses reach at 12 MHz at fast_hot and the
25.6 mV of three at slow_cold. In the model, with each corner's printed figures and a constant
conductance, a trip point moved 1.5 mV either way left the count of 14 unchanged at every corner.
At 23 mV the transistor neuron gave 14, 13 and 14 spikes at tt, slow_cold and fast_hot against
the model's 14 at each (0, 7.7 and 0 %). The slow_cold miss of the 3 % aim is described in the
model's manual page, under agreement with the transistors.
