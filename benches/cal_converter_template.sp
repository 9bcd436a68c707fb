PLETA offset calibration of the whole converter from its CAL pin
* Written into the run folder by pleta.calibration, with the converter fixture
* and the run's cells. CAL is raised after reset and held over one cycle 11.
.include $ROOT/benches/converter_fixture.spice

* pins, @INPUT@
VINP_SRC vinp_src 0 @VINP@
VINN_SRC vinn_src 0 @VINN@
VTEST test_src 0 0

* a 1 TOhm shunt on every node, as in the search deck
.options rshunt=1e12
.csparam vddc={vdd}

.control
set num_threads=1
save v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xadc.trimh) v(done)
tran 20n @STOP@
@READ_CODE@
.endc
.end
