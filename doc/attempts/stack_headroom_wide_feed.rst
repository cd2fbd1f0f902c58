Stack feed headroom, wide feed
==============================

The follower's bias stack feed was widened and lengthened to 200/1 um, with the follower and its copy unchanged. The rf bench's stack_headroom_mv at ss_cold rose from -38 mV to 20 mV, against 150 mV. The feed's saturation voltage fell, but VG2B still took M1's gate-source voltage plus the follower copy's threshold out of 1.71 V. The change was kept and built on by the next attempt. The note Stack feed headroom in doc/failures.rst records it with the other two.
