* retention regulator: ota and pass_stage

* the OTA output and the pass-device gate are separate ports here, so the
* stability bench can put its probe between them
.subckt regulator_open VREF IREF RET VDDA VDDR VSS OUT GATE
xota VDDA VREF OUT RET IREF VDDR VSS ota
xpass GATE VDDA RET IREF VDDR VSS pass_stage
.ends

.subckt regulator VREF IREF RET VDDA VDDR VSS
xcore VREF IREF RET VDDA VDDR VSS GATE GATE regulator_open
.ends
