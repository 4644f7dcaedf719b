Servo crossover and phase margin across corners
===============================================

Crossover too low at the fast, hot corner. With a 1.35 pF Miller capacitor the replica servo
crossed over at 29 kHz at fast_hot (row servo_crossover, at least 50 kHz), where the plant gain is
lowest. The Miller capacitor was reduced to 22 um x 22 um (about 0.73 pF).

Phase margin lost to the replica's channel capacitance. The replica's channels couple vg into M.
Rising vg lifts M through that capacitance and pulls it down through the replica's conductance,
a right-half-plane zero near the crossover. Without compensation servo_loop gave −41.6 ° at
slow_cold and 16 ° at fast_hot. The four gate dummies on mid (see the note on replica gate
tunnelling) make the coupling common mode at the amplifier input, which alone gave 47 ° at
slow_cold, short of the 60 ° target. A cap_cmim of 8 um x 8 um from vg to mid adds a
left-half-plane zero near 750 kHz and about 18 ° at the slow corner's crossover near 250 kHz.
servo_loop now gives 58.0 ° at slow_cold (crossover about 260 kHz) and 83.1 ° at fast_hot
(crossover 68.7 kHz). The planted fault replica_without_mid_dummies removes the dummies and the
zero capacitor and must fail servo_phase_margin.
