drift-phasor idle supply currents in beam state 0
.include fixture.spice
.include static_bits.spice
.include drivers.spice
.include standby_driver.spice

vport_in rfin 0 0
rport_in rfin 0 50
rload rfout 0 50

.control
set num_threads=1
tran 20p 6n 0 200p
meas tran vcc_current avg i(vsupply) from=5n to=6n
meas tran vlogic_current avg i(vlogic_supply) from=5n to=6n
meas tran iref_voltage avg v(iref) from=5n to=6n
meas tran vcc_voltage avg v(vcc) from=5n to=6n
meas tran vlogic_voltage avg v(vlogic) from=5n to=6n
let vcc_ma = -1e3 * vcc_current
let vlogic_ma = -1e3 * vlogic_current
let total_mw = vcc_voltage * vcc_ma + vlogic_voltage * vlogic_ma + 50e-3 * iref_voltage
echo "vcc_ma = $&vcc_ma"
echo "vcc_ma = $&vcc_ma" > power_total
echo "vlogic_ma = $&vlogic_ma"
echo "total_mw = $&total_mw"
set probe_file = power_bipolars
.include ../build/probes/bipolars.control
.endc
.end
