Stack feed headroom, coupled follower
=====================================

A follower of 250/0.3 um with a 0.8 pF coupling capacitor read 67 mV of stack headroom at ss_cold and 113 mV at ss_hot_rlow, against 150 mV. The noise figure rose to 4.84 dB at ss_hot, and at tt the follower gate still drifted after CAL_DONE, so M1's current at the operating point differed from the transient's held value by more than 2% and the rf bench failed. The attempt was withdrawn. The note Stack feed headroom in doc/failures.rst records it with the other two.
