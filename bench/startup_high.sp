start-up in the high range from en, seeded with tank noise, with its settled reference
.include $ROOT/spice/vco.spice

.param range_level=1
.include $ROOT/bench/startup.spice
.end
