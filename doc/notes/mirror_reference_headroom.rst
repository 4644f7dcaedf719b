Mirror reference cascode in triode at the fast corner
=====================================================

The first cut of the mirror used 4u/4u sink devices and 4u/1u cascodes, and its outputs ran 6.4 % high at fast_hot (1.32 V, 125 C) with a worst error of 7.0 % over the pin sweep.
The reference gate sat at only 0.165 V while the reference sink drain was at 0.151 V, so the reference cascode was deep in triode and the sink devices no longer saw equal drain voltages.
The 1 um cascodes added to it, because their drain-induced shift moved the sink drains by 13 mV over a 0.3 V pin swing at tt.
Narrowing the sink devices to 1u/8u raised the reference gate to 0.375 V at fast_hot, and 2 um cascodes held the sink drains, so the worst error fell to 0.84 %.
The failing run was repeated from build/dev/helper_bias_work/mirror_first_cut.sp and its log is in build/dev/helper_bias_work/mirror_first_cut.fast_hot/.
