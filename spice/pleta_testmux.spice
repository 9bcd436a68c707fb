* PLETA comparator input multiplexer, top plates or pins

.subckt pleta_testmux TOPP TOPN VINP VINN VCM CMPP CMPN TESTEN TESTEN_N VDDA VSS

* top-plate paths, closed in normal operation
* Both PMOS junctions sit on the plate and leak into it from the well when
* the plate is held low at ff_hot, so the PMOS is only 0.3u wide. It is 0.2u
* long because near threshold this kit's PMOS conducts about twice as well
* at 0.2u as at 0.13u, which keeps the DAC settling at the comparator at
* ss_cold.
XTPN TOPP TESTEN_N CMPP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XTPP TOPP TESTEN CMPP VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1
XTNN TOPN TESTEN_N CMPN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XTNP TOPN TESTEN CMPN VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1

* Each pin path is an NMOS on TESTEN in series with a PMOS on TESTEN_N, so it
* conducts only while TESTEN is high and TESTEN_N is low, and then both
* devices of the top-plate path are off. That breaks before it makes in
* either direction, whichever select moves first.
* The middle node is held at VCM while the path is open. The device next to
* the comparator input is a long PMOS, because it sits on a floating top
* plate that swings to within 60 mV of either rail, and it leaks least there
* at ff_hot.
XIPA VINP TESTEN MIDP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIPB MIDP TESTEN_N CMPP VDDA sg13_lv_pmos w=0.3u l=1u ng=1
XIPS MIDP TESTEN_N VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

XINA VINN TESTEN MIDN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XINB MIDN TESTEN_N CMPN VDDA sg13_lv_pmos w=0.3u l=1u ng=1
XINS MIDN TESTEN_N VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* comparator input reservoirs
* When CLKC rises, the input pair's gates draw charge from the inputs. Behind
* the pin path alone (0.13 to 0.65 MOhm) both inputs dip by about 220 mV
* during the decision, and the path mismatch turns that into millivolts of
* differential error; 200 fF held the dip near 20 mV. The calibration reads
* the comparator through the top path, where the kick lands on the
* reservoirs first: with 200 fF the search ended 0.51 mV off the offset
* bench's zero at tt (sample 1), with 300 fF 0.25 mV. 400 fF left 0.10 mV but
* slowed the pin path to about 340 ns at ss_cold, and the test-mode trip
* error rose to 0.98 mV there. About 300 fF keeps the test-mode error within
* 0.5 mV and the pin path near 255 ns at ss_cold. In conversion each
* reservoir hangs on its top plate and scales the comparator's signal by
* about 0.88.
XCP CMPP VSS cap_cmim w=14.1u l=14.1u
XCN CMPN VSS cap_cmim w=14.1u l=14.1u

.ends pleta_testmux
