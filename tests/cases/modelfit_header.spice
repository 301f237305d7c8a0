* ss_rlow
.param MC_MM_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.option seed=1
.temp 85
.param vdd=1.62
