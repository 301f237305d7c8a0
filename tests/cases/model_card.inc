* test parameters, every code, branch and noise term distinct
.model calmbias_fit calmbias tnom=25
+ vr=0.125 vr_tc1=-3e-4 vr_tc2=2e-6
+ r0=9000 rtc1_0=0.0002 rtc2_0=1e-06
+ r1=8750 rtc1_1=0.0003 rtc2_1=1.5e-06
+ r2=8500 rtc1_2=0.0004 rtc2_2=2e-06
+ r3=8250 rtc1_3=0.0005 rtc2_3=2.5e-06
+ r4=8000 rtc1_4=0.0006 rtc2_4=3e-06
+ r5=7750 rtc1_5=0.0007 rtc2_5=3.5e-06
+ r6=7500 rtc1_6=0.0008 rtc2_6=4e-06
+ r7=7250 rtc1_7=0.0009 rtc2_7=4.5e-06
+ r8=7000 rtc1_8=0.001 rtc2_8=5e-06
+ r9=6750 rtc1_9=0.0011 rtc2_9=5.5e-06
+ r10=6500 rtc1_10=0.0012 rtc2_10=6e-06
+ r11=6250 rtc1_11=0.0013 rtc2_11=6.5e-06
+ r12=6000 rtc1_12=0.0014 rtc2_12=7e-06
+ r13=5750 rtc1_13=0.0015 rtc2_13=7.5e-06
+ r14=5500 rtc1_14=0.0016 rtc2_14=8e-06
+ r15=5250 rtc1_15=0.0017 rtc2_15=8.5e-06
+ m1=1 m2=1.25 m3=0.8 m4=1.5
+ kf1=2e-19 kf2=5e-19 kf3=1e-19 kf4=8e-19
+ sw1=1e-23 sw2=3e-23 sw3=6e-23 sw4=2e-23
