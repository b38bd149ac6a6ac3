ota_loaded bench: the OTA's gain with the stage's own load, amplify phase held
* A = T/beta of the held stage (benches/ota_loaded.inc): the NCFF pole and zero that the
* stage sees, where benches/ota.sp keeps the figures read at the OTA's own devices.

.include spice/gainstage.spice
.include benches/ota_loaded.inc
.end
