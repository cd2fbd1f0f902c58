Stack feed headroom, short follower
===================================

The follower and its copy were moved to 0.25 um, the copy cut to two fingers, and the feed made 300/0.5 um. The rf bench's stack_headroom_mv read 61 mV at ss_cold, 63 mV at ss_hot_rlow and 107 mV at ss_hot, against 150 mV. The supply-step row that the margin protects was met, at 0.25 dB at ss_cold. This is the design as built, and its figures are the row's best. The note Stack feed headroom in doc/failures.rst records it with the other two.
