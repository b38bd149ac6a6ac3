ota_ext bench: the drawn OTA's gain with the stage's own load, amplify phase held
* A = T/beta of the held stage (benches/ota_loaded.inc) around the OTA extracted from its
* layout (signoff/ncff_ota.toml); the other cells from their schematics.

.include spice/bias.spice
.include spice/sc_cmfb.spice
.include spice/tgate.spice
.include spice/stage_switches.spice
.include spice/top_switches.spice
.include spice/clkdrv.spice
.include spice/caparray.spice
.include spice/gainstage.spice
.include benches/ota_loaded.inc
.end
