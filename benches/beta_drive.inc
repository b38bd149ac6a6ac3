* beta_drive.inc: the outputs driven through 1 F for beta = top plates over outputs, the
* OTA's inputs in place; 1e-18 F until a bench's last AC run alters cbdp and cbdn to 1 F
* and gives vbdp and vbdn +-1/2 V. Included after benches/held_p2.inc by noise.sp and
* ota_loaded.inc.
vbdp bdp 0 dc 0 ac 0
cbdp bdp voutp 1e-18
vbdn bdn 0 dc 0 ac 0
cbdn bdn voutn 1e-18
