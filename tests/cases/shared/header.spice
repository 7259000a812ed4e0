* run at tt, 1.8 V, 25 C
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.temp 25
.param vdd=1.8
