start-up in the low range from en, seeded with tank noise, with its settled reference
.include $ROOT/spice/vco.spice

.param range_level=0
.include $ROOT/bench/startup.spice
.end
