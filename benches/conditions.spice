* Bench conditions

* Hold VDDA at VDD_PA and feed the whole reference current.
* The crossing runs set other values in their corners and leave this file out.
.param vdda_offset=0 iref_scale=1
