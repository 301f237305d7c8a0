* test parameters, every code, branch, mixer code and noise term distinct
.model calmbias_fit calmbias tnom=25 vfit=1.8
+ vr=0.125 vr_tc1=-3e-4 vr_tc2=2e-6 vr_sv=0.02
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
+ mix_0=0.51 mix_1=0.99 mix_2=1.52 mix_3=2.03
+ kv=4e-13 kv_tc1=1e-3 kv_tc2=1e-6 wv=1e-16 wv_tc1=2e-3 wv_tc2=-2e-6
+ ifit=18e-6 bank_af=1.2 bank_aw=0.9 bank_tc1=2e-3 bank_tc2=-1e-6
+ kb1=2e-19 kb2=5e-19 kb3=1e-19 kb4=8e-19 kbm_0=3e-19 kbm_1=4e-19 kbm_2=6e-19 kbm_3=7e-19
+ wb1=1e-23 wb2=3e-23 wb3=6e-23 wb4=2e-23 wbm_0=4e-23 wbm_1=5e-23 wbm_2=7e-23 wbm_3=8e-23
+ iptat0=10e-6 iptat_tc1=3.4e-3 iptat_tc2=-1e-6 iptat_sv=0.05 kp=9e-20 wp=9e-24
