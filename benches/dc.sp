* dc: transfer over +-0.2 V at the nominal code, from a slow ramp of vin

.include $ROOT/benches/lib/ramp.spice

* A dc sweep falls back to gmin stepping at about half its points, so the
* transfer is taken from a transient instead. At 0.2 V/ms Iz lags its dc value
* by about 0.1 nA (0.0005% of full scale) through the macro's 50 MHz response.
.control
save i(Vsense) v(VIN)
tran 10u 2.02m
let iz = i(Vsense)
let vin = v(VIN)
wrdata dc.txt vin iz
.endc
.end
