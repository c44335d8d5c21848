# bias: output mirror compliance at slow

With output mirrors of w=1u l=2u units, iout0 fell by 10 % and icp by 7 % between 0.6 V and 0.9 V on the pin at ss, 1.14 V and 125 C (DC sweep of one output). The units ran at too high an overdrive to keep 0.24 V of headroom in saturation. Every PMOS mirror unit was widened to w=2u l=2u, the Icp OTA loads to w=2u l=4u to keep their current density, and Rs lengthened from 39 to 40 um to restore 50 uA. Because the larger gates slowed the icp loop's start on en to 265 ns, the 0.15 pF capacitor on gicp was removed (phase margin 57 degrees). benches/bias.sp by hand at slow now gives iout0_ua = 58.6 and iout0_0v9_ua = 56.8 (3 % lower), icp_ua = 42.1 and icp_0v9_ua = 41.0.
