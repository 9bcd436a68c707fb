* written by pleta_cdac.py, do not edit

.subckt pleta_cdac TOP VS DB9 DB8 DB7 DB6 DB5 DB4 DB3 DB2 DB1 DB0 SMPB SMPB_N VREF VDDA VSS

* wire loads on the top plate, the sampling bus and the driver rails
XWTOP TOP VSS cparasitic c=40f
XWVS VS VSS cparasitic c=30f
XWRP RAILP VSS cparasitic c=20f
XWRN RAILN VSS cparasitic c=20f

* Driver enables are shared by the bits and as wide as all bit drivers
* together. While sampling both rails float and every bottom plate sits
* at VS, so the drivers that join plates through a rail carry no current.
* DB swings on the 1.2 V logic supply, which holds a driver PMOS off
* from VREF down to a 1.08 V supply.
XEP RAILP SMPB VREF VDDA sg13_lv_pmos w=5.6u l=0.13u ng=1
XEN RAILN SMPB_N VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=1

* Bit switches are sized for sampling settling at ss_cold with VS at
* 0.5 V, drivers for DAC settling with the MSB driver under 35 kOhm.
* Both scale with the bit weight down to the minimum width.

* bit 9
XS9N VS SMPB BP9 VSS sg13_lv_nmos w=8u l=0.3u ng=1
XS9P VS SMPB_N BP9 VDDA sg13_lv_pmos w=16u l=0.13u ng=1
XD9P BP9 DB9 RAILP VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XD9N BP9 DB9 RAILN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XW9 BP9 VSS cparasitic c=77.8f

* bit 8
XS8N VS SMPB BP8 VSS sg13_lv_nmos w=4u l=0.3u ng=1
XS8P VS SMPB_N BP8 VDDA sg13_lv_pmos w=8u l=0.13u ng=1
XD8P BP8 DB8 RAILP VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XD8N BP8 DB8 RAILN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XW8 BP8 VSS cparasitic c=39.4f

* bit 7
XS7N VS SMPB BP7 VSS sg13_lv_nmos w=2u l=0.3u ng=1
XS7P VS SMPB_N BP7 VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XD7P BP7 DB7 RAILP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XD7N BP7 DB7 RAILN VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XW7 BP7 VSS cparasitic c=20.2f

* bit 6
XS6N VS SMPB BP6 VSS sg13_lv_nmos w=1u l=0.3u ng=1
XS6P VS SMPB_N BP6 VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XD6P BP6 DB6 RAILP VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XD6N BP6 DB6 RAILN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XW6 BP6 VSS cparasitic c=10.6f

* bit 5
XS5N VS SMPB BP5 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
XS5P VS SMPB_N BP5 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XD5P BP5 DB5 RAILP VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XD5N BP5 DB5 RAILN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XW5 BP5 VSS cparasitic c=5.8f

* bit 4
XS4N VS SMPB BP4 VSS sg13_lv_nmos w=0.25u l=0.3u ng=1
XS4P VS SMPB_N BP4 VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XD4P BP4 DB4 RAILP VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XD4N BP4 DB4 RAILN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XW4 BP4 VSS cparasitic c=3.4f

* bit 3
XS3N VS SMPB BP3 VSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XS3P VS SMPB_N BP3 VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XD3P BP3 DB3 RAILP VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XD3N BP3 DB3 RAILN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XW3 BP3 VSS cparasitic c=2.2f

* bit 2
XS2N VS SMPB BP2 VSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XS2P VS SMPB_N BP2 VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XD2P BP2 DB2 RAILP VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XD2N BP2 DB2 RAILN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XW2 BP2 VSS cparasitic c=1.6f

* bit 1
XS1N VS SMPB BP1 VSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XS1P VS SMPB_N BP1 VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XD1P BP1 DB1 RAILP VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XD1N BP1 DB1 RAILN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XW1 BP1 VSS cparasitic c=1.3f

* bit 0
XS0N VS SMPB BP0 VSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XS0P VS SMPB_N BP0 VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XD0P BP0 DB0 RAILP VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XD0N BP0 DB0 RAILN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XW0 BP0 VSS cparasitic c=1.15f

* dummy unit, sampled with the array and then held at VSS
XSDN VS SMPB BPD VSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XSDP VS SMPB_N BPD VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XEDN BPD SMPB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XWD BPD VSS cparasitic c=1.15f

* unit array
* Units are strapped in rows of 16, and each row reaches TOP through its
* own via and strap, estimated at 10 Ohm.
RROW0 TOP ROW0 10
XCB9_0 ROW0 BP9 cap_cmim w=1.14u l=1.14u
XCB9_1 ROW0 BP9 cap_cmim w=1.14u l=1.14u
XCB9_2 ROW0 BP9 cap_cmim w=1.14u l=1.14u
XCB9_3 ROW0 BP9 cap_cmim w=1.14u l=1.14u
XCB9_4 ROW0 BP9 cap_cmim w=1.14u l=1.14u
XCB9_5 ROW0 BP9 cap_cmim w=1.14u l=1.14u
XCB9_6 ROW0 BP9 cap_cmim w=1.14u l=1.14u
XCB9_7 ROW0 BP9 cap_cmim w=1.14u l=1.14u
XCB9_8 ROW0 BP9 cap_cmim w=1.14u l=1.14u
XCB9_9 ROW0 BP9 cap_cmim w=1.14u l=1.14u
XCB9_10 ROW0 BP9 cap_cmim w=1.14u l=1.14u
XCB9_11 ROW0 BP9 cap_cmim w=1.14u l=1.14u
XCB9_12 ROW0 BP9 cap_cmim w=1.14u l=1.14u
XCB9_13 ROW0 BP9 cap_cmim w=1.14u l=1.14u
XCB9_14 ROW0 BP9 cap_cmim w=1.14u l=1.14u
XCB9_15 ROW0 BP9 cap_cmim w=1.14u l=1.14u
RROW1 TOP ROW1 10
XCB9_16 ROW1 BP9 cap_cmim w=1.14u l=1.14u
XCB9_17 ROW1 BP9 cap_cmim w=1.14u l=1.14u
XCB9_18 ROW1 BP9 cap_cmim w=1.14u l=1.14u
XCB9_19 ROW1 BP9 cap_cmim w=1.14u l=1.14u
XCB9_20 ROW1 BP9 cap_cmim w=1.14u l=1.14u
XCB9_21 ROW1 BP9 cap_cmim w=1.14u l=1.14u
XCB9_22 ROW1 BP9 cap_cmim w=1.14u l=1.14u
XCB9_23 ROW1 BP9 cap_cmim w=1.14u l=1.14u
XCB9_24 ROW1 BP9 cap_cmim w=1.14u l=1.14u
XCB9_25 ROW1 BP9 cap_cmim w=1.14u l=1.14u
XCB9_26 ROW1 BP9 cap_cmim w=1.14u l=1.14u
XCB9_27 ROW1 BP9 cap_cmim w=1.14u l=1.14u
XCB9_28 ROW1 BP9 cap_cmim w=1.14u l=1.14u
XCB9_29 ROW1 BP9 cap_cmim w=1.14u l=1.14u
XCB9_30 ROW1 BP9 cap_cmim w=1.14u l=1.14u
XCB9_31 ROW1 BP9 cap_cmim w=1.14u l=1.14u
RROW2 TOP ROW2 10
XCB9_32 ROW2 BP9 cap_cmim w=1.14u l=1.14u
XCB9_33 ROW2 BP9 cap_cmim w=1.14u l=1.14u
XCB9_34 ROW2 BP9 cap_cmim w=1.14u l=1.14u
XCB9_35 ROW2 BP9 cap_cmim w=1.14u l=1.14u
XCB9_36 ROW2 BP9 cap_cmim w=1.14u l=1.14u
XCB9_37 ROW2 BP9 cap_cmim w=1.14u l=1.14u
XCB9_38 ROW2 BP9 cap_cmim w=1.14u l=1.14u
XCB9_39 ROW2 BP9 cap_cmim w=1.14u l=1.14u
XCB9_40 ROW2 BP9 cap_cmim w=1.14u l=1.14u
XCB9_41 ROW2 BP9 cap_cmim w=1.14u l=1.14u
XCB9_42 ROW2 BP9 cap_cmim w=1.14u l=1.14u
XCB9_43 ROW2 BP9 cap_cmim w=1.14u l=1.14u
XCB9_44 ROW2 BP9 cap_cmim w=1.14u l=1.14u
XCB9_45 ROW2 BP9 cap_cmim w=1.14u l=1.14u
XCB9_46 ROW2 BP9 cap_cmim w=1.14u l=1.14u
XCB9_47 ROW2 BP9 cap_cmim w=1.14u l=1.14u
RROW3 TOP ROW3 10
XCB9_48 ROW3 BP9 cap_cmim w=1.14u l=1.14u
XCB9_49 ROW3 BP9 cap_cmim w=1.14u l=1.14u
XCB9_50 ROW3 BP9 cap_cmim w=1.14u l=1.14u
XCB9_51 ROW3 BP9 cap_cmim w=1.14u l=1.14u
XCB9_52 ROW3 BP9 cap_cmim w=1.14u l=1.14u
XCB9_53 ROW3 BP9 cap_cmim w=1.14u l=1.14u
XCB9_54 ROW3 BP9 cap_cmim w=1.14u l=1.14u
XCB9_55 ROW3 BP9 cap_cmim w=1.14u l=1.14u
XCB9_56 ROW3 BP9 cap_cmim w=1.14u l=1.14u
XCB9_57 ROW3 BP9 cap_cmim w=1.14u l=1.14u
XCB9_58 ROW3 BP9 cap_cmim w=1.14u l=1.14u
XCB9_59 ROW3 BP9 cap_cmim w=1.14u l=1.14u
XCB9_60 ROW3 BP9 cap_cmim w=1.14u l=1.14u
XCB9_61 ROW3 BP9 cap_cmim w=1.14u l=1.14u
XCB9_62 ROW3 BP9 cap_cmim w=1.14u l=1.14u
XCB9_63 ROW3 BP9 cap_cmim w=1.14u l=1.14u
RROW4 TOP ROW4 10
XCB9_64 ROW4 BP9 cap_cmim w=1.14u l=1.14u
XCB9_65 ROW4 BP9 cap_cmim w=1.14u l=1.14u
XCB9_66 ROW4 BP9 cap_cmim w=1.14u l=1.14u
XCB9_67 ROW4 BP9 cap_cmim w=1.14u l=1.14u
XCB9_68 ROW4 BP9 cap_cmim w=1.14u l=1.14u
XCB9_69 ROW4 BP9 cap_cmim w=1.14u l=1.14u
XCB9_70 ROW4 BP9 cap_cmim w=1.14u l=1.14u
XCB9_71 ROW4 BP9 cap_cmim w=1.14u l=1.14u
XCB9_72 ROW4 BP9 cap_cmim w=1.14u l=1.14u
XCB9_73 ROW4 BP9 cap_cmim w=1.14u l=1.14u
XCB9_74 ROW4 BP9 cap_cmim w=1.14u l=1.14u
XCB9_75 ROW4 BP9 cap_cmim w=1.14u l=1.14u
XCB9_76 ROW4 BP9 cap_cmim w=1.14u l=1.14u
XCB9_77 ROW4 BP9 cap_cmim w=1.14u l=1.14u
XCB9_78 ROW4 BP9 cap_cmim w=1.14u l=1.14u
XCB9_79 ROW4 BP9 cap_cmim w=1.14u l=1.14u
RROW5 TOP ROW5 10
XCB9_80 ROW5 BP9 cap_cmim w=1.14u l=1.14u
XCB9_81 ROW5 BP9 cap_cmim w=1.14u l=1.14u
XCB9_82 ROW5 BP9 cap_cmim w=1.14u l=1.14u
XCB9_83 ROW5 BP9 cap_cmim w=1.14u l=1.14u
XCB9_84 ROW5 BP9 cap_cmim w=1.14u l=1.14u
XCB9_85 ROW5 BP9 cap_cmim w=1.14u l=1.14u
XCB9_86 ROW5 BP9 cap_cmim w=1.14u l=1.14u
XCB9_87 ROW5 BP9 cap_cmim w=1.14u l=1.14u
XCB9_88 ROW5 BP9 cap_cmim w=1.14u l=1.14u
XCB9_89 ROW5 BP9 cap_cmim w=1.14u l=1.14u
XCB9_90 ROW5 BP9 cap_cmim w=1.14u l=1.14u
XCB9_91 ROW5 BP9 cap_cmim w=1.14u l=1.14u
XCB9_92 ROW5 BP9 cap_cmim w=1.14u l=1.14u
XCB9_93 ROW5 BP9 cap_cmim w=1.14u l=1.14u
XCB9_94 ROW5 BP9 cap_cmim w=1.14u l=1.14u
XCB9_95 ROW5 BP9 cap_cmim w=1.14u l=1.14u
RROW6 TOP ROW6 10
XCB9_96 ROW6 BP9 cap_cmim w=1.14u l=1.14u
XCB9_97 ROW6 BP9 cap_cmim w=1.14u l=1.14u
XCB9_98 ROW6 BP9 cap_cmim w=1.14u l=1.14u
XCB9_99 ROW6 BP9 cap_cmim w=1.14u l=1.14u
XCB9_100 ROW6 BP9 cap_cmim w=1.14u l=1.14u
XCB9_101 ROW6 BP9 cap_cmim w=1.14u l=1.14u
XCB9_102 ROW6 BP9 cap_cmim w=1.14u l=1.14u
XCB9_103 ROW6 BP9 cap_cmim w=1.14u l=1.14u
XCB9_104 ROW6 BP9 cap_cmim w=1.14u l=1.14u
XCB9_105 ROW6 BP9 cap_cmim w=1.14u l=1.14u
XCB9_106 ROW6 BP9 cap_cmim w=1.14u l=1.14u
XCB9_107 ROW6 BP9 cap_cmim w=1.14u l=1.14u
XCB9_108 ROW6 BP9 cap_cmim w=1.14u l=1.14u
XCB9_109 ROW6 BP9 cap_cmim w=1.14u l=1.14u
XCB9_110 ROW6 BP9 cap_cmim w=1.14u l=1.14u
XCB9_111 ROW6 BP9 cap_cmim w=1.14u l=1.14u
RROW7 TOP ROW7 10
XCB9_112 ROW7 BP9 cap_cmim w=1.14u l=1.14u
XCB9_113 ROW7 BP9 cap_cmim w=1.14u l=1.14u
XCB9_114 ROW7 BP9 cap_cmim w=1.14u l=1.14u
XCB9_115 ROW7 BP9 cap_cmim w=1.14u l=1.14u
XCB9_116 ROW7 BP9 cap_cmim w=1.14u l=1.14u
XCB9_117 ROW7 BP9 cap_cmim w=1.14u l=1.14u
XCB9_118 ROW7 BP9 cap_cmim w=1.14u l=1.14u
XCB9_119 ROW7 BP9 cap_cmim w=1.14u l=1.14u
XCB9_120 ROW7 BP9 cap_cmim w=1.14u l=1.14u
XCB9_121 ROW7 BP9 cap_cmim w=1.14u l=1.14u
XCB9_122 ROW7 BP9 cap_cmim w=1.14u l=1.14u
XCB9_123 ROW7 BP9 cap_cmim w=1.14u l=1.14u
XCB9_124 ROW7 BP9 cap_cmim w=1.14u l=1.14u
XCB9_125 ROW7 BP9 cap_cmim w=1.14u l=1.14u
XCB9_126 ROW7 BP9 cap_cmim w=1.14u l=1.14u
XCB9_127 ROW7 BP9 cap_cmim w=1.14u l=1.14u
RROW8 TOP ROW8 10
XCB9_128 ROW8 BP9 cap_cmim w=1.14u l=1.14u
XCB9_129 ROW8 BP9 cap_cmim w=1.14u l=1.14u
XCB9_130 ROW8 BP9 cap_cmim w=1.14u l=1.14u
XCB9_131 ROW8 BP9 cap_cmim w=1.14u l=1.14u
XCB9_132 ROW8 BP9 cap_cmim w=1.14u l=1.14u
XCB9_133 ROW8 BP9 cap_cmim w=1.14u l=1.14u
XCB9_134 ROW8 BP9 cap_cmim w=1.14u l=1.14u
XCB9_135 ROW8 BP9 cap_cmim w=1.14u l=1.14u
XCB9_136 ROW8 BP9 cap_cmim w=1.14u l=1.14u
XCB9_137 ROW8 BP9 cap_cmim w=1.14u l=1.14u
XCB9_138 ROW8 BP9 cap_cmim w=1.14u l=1.14u
XCB9_139 ROW8 BP9 cap_cmim w=1.14u l=1.14u
XCB9_140 ROW8 BP9 cap_cmim w=1.14u l=1.14u
XCB9_141 ROW8 BP9 cap_cmim w=1.14u l=1.14u
XCB9_142 ROW8 BP9 cap_cmim w=1.14u l=1.14u
XCB9_143 ROW8 BP9 cap_cmim w=1.14u l=1.14u
RROW9 TOP ROW9 10
XCB9_144 ROW9 BP9 cap_cmim w=1.14u l=1.14u
XCB9_145 ROW9 BP9 cap_cmim w=1.14u l=1.14u
XCB9_146 ROW9 BP9 cap_cmim w=1.14u l=1.14u
XCB9_147 ROW9 BP9 cap_cmim w=1.14u l=1.14u
XCB9_148 ROW9 BP9 cap_cmim w=1.14u l=1.14u
XCB9_149 ROW9 BP9 cap_cmim w=1.14u l=1.14u
XCB9_150 ROW9 BP9 cap_cmim w=1.14u l=1.14u
XCB9_151 ROW9 BP9 cap_cmim w=1.14u l=1.14u
XCB9_152 ROW9 BP9 cap_cmim w=1.14u l=1.14u
XCB9_153 ROW9 BP9 cap_cmim w=1.14u l=1.14u
XCB9_154 ROW9 BP9 cap_cmim w=1.14u l=1.14u
XCB9_155 ROW9 BP9 cap_cmim w=1.14u l=1.14u
XCB9_156 ROW9 BP9 cap_cmim w=1.14u l=1.14u
XCB9_157 ROW9 BP9 cap_cmim w=1.14u l=1.14u
XCB9_158 ROW9 BP9 cap_cmim w=1.14u l=1.14u
XCB9_159 ROW9 BP9 cap_cmim w=1.14u l=1.14u
RROW10 TOP ROW10 10
XCB9_160 ROW10 BP9 cap_cmim w=1.14u l=1.14u
XCB9_161 ROW10 BP9 cap_cmim w=1.14u l=1.14u
XCB9_162 ROW10 BP9 cap_cmim w=1.14u l=1.14u
XCB9_163 ROW10 BP9 cap_cmim w=1.14u l=1.14u
XCB9_164 ROW10 BP9 cap_cmim w=1.14u l=1.14u
XCB9_165 ROW10 BP9 cap_cmim w=1.14u l=1.14u
XCB9_166 ROW10 BP9 cap_cmim w=1.14u l=1.14u
XCB9_167 ROW10 BP9 cap_cmim w=1.14u l=1.14u
XCB9_168 ROW10 BP9 cap_cmim w=1.14u l=1.14u
XCB9_169 ROW10 BP9 cap_cmim w=1.14u l=1.14u
XCB9_170 ROW10 BP9 cap_cmim w=1.14u l=1.14u
XCB9_171 ROW10 BP9 cap_cmim w=1.14u l=1.14u
XCB9_172 ROW10 BP9 cap_cmim w=1.14u l=1.14u
XCB9_173 ROW10 BP9 cap_cmim w=1.14u l=1.14u
XCB9_174 ROW10 BP9 cap_cmim w=1.14u l=1.14u
XCB9_175 ROW10 BP9 cap_cmim w=1.14u l=1.14u
RROW11 TOP ROW11 10
XCB9_176 ROW11 BP9 cap_cmim w=1.14u l=1.14u
XCB9_177 ROW11 BP9 cap_cmim w=1.14u l=1.14u
XCB9_178 ROW11 BP9 cap_cmim w=1.14u l=1.14u
XCB9_179 ROW11 BP9 cap_cmim w=1.14u l=1.14u
XCB9_180 ROW11 BP9 cap_cmim w=1.14u l=1.14u
XCB9_181 ROW11 BP9 cap_cmim w=1.14u l=1.14u
XCB9_182 ROW11 BP9 cap_cmim w=1.14u l=1.14u
XCB9_183 ROW11 BP9 cap_cmim w=1.14u l=1.14u
XCB9_184 ROW11 BP9 cap_cmim w=1.14u l=1.14u
XCB9_185 ROW11 BP9 cap_cmim w=1.14u l=1.14u
XCB9_186 ROW11 BP9 cap_cmim w=1.14u l=1.14u
XCB9_187 ROW11 BP9 cap_cmim w=1.14u l=1.14u
XCB9_188 ROW11 BP9 cap_cmim w=1.14u l=1.14u
XCB9_189 ROW11 BP9 cap_cmim w=1.14u l=1.14u
XCB9_190 ROW11 BP9 cap_cmim w=1.14u l=1.14u
XCB9_191 ROW11 BP9 cap_cmim w=1.14u l=1.14u
RROW12 TOP ROW12 10
XCB9_192 ROW12 BP9 cap_cmim w=1.14u l=1.14u
XCB9_193 ROW12 BP9 cap_cmim w=1.14u l=1.14u
XCB9_194 ROW12 BP9 cap_cmim w=1.14u l=1.14u
XCB9_195 ROW12 BP9 cap_cmim w=1.14u l=1.14u
XCB9_196 ROW12 BP9 cap_cmim w=1.14u l=1.14u
XCB9_197 ROW12 BP9 cap_cmim w=1.14u l=1.14u
XCB9_198 ROW12 BP9 cap_cmim w=1.14u l=1.14u
XCB9_199 ROW12 BP9 cap_cmim w=1.14u l=1.14u
XCB9_200 ROW12 BP9 cap_cmim w=1.14u l=1.14u
XCB9_201 ROW12 BP9 cap_cmim w=1.14u l=1.14u
XCB9_202 ROW12 BP9 cap_cmim w=1.14u l=1.14u
XCB9_203 ROW12 BP9 cap_cmim w=1.14u l=1.14u
XCB9_204 ROW12 BP9 cap_cmim w=1.14u l=1.14u
XCB9_205 ROW12 BP9 cap_cmim w=1.14u l=1.14u
XCB9_206 ROW12 BP9 cap_cmim w=1.14u l=1.14u
XCB9_207 ROW12 BP9 cap_cmim w=1.14u l=1.14u
RROW13 TOP ROW13 10
XCB9_208 ROW13 BP9 cap_cmim w=1.14u l=1.14u
XCB9_209 ROW13 BP9 cap_cmim w=1.14u l=1.14u
XCB9_210 ROW13 BP9 cap_cmim w=1.14u l=1.14u
XCB9_211 ROW13 BP9 cap_cmim w=1.14u l=1.14u
XCB9_212 ROW13 BP9 cap_cmim w=1.14u l=1.14u
XCB9_213 ROW13 BP9 cap_cmim w=1.14u l=1.14u
XCB9_214 ROW13 BP9 cap_cmim w=1.14u l=1.14u
XCB9_215 ROW13 BP9 cap_cmim w=1.14u l=1.14u
XCB9_216 ROW13 BP9 cap_cmim w=1.14u l=1.14u
XCB9_217 ROW13 BP9 cap_cmim w=1.14u l=1.14u
XCB9_218 ROW13 BP9 cap_cmim w=1.14u l=1.14u
XCB9_219 ROW13 BP9 cap_cmim w=1.14u l=1.14u
XCB9_220 ROW13 BP9 cap_cmim w=1.14u l=1.14u
XCB9_221 ROW13 BP9 cap_cmim w=1.14u l=1.14u
XCB9_222 ROW13 BP9 cap_cmim w=1.14u l=1.14u
XCB9_223 ROW13 BP9 cap_cmim w=1.14u l=1.14u
RROW14 TOP ROW14 10
XCB9_224 ROW14 BP9 cap_cmim w=1.14u l=1.14u
XCB9_225 ROW14 BP9 cap_cmim w=1.14u l=1.14u
XCB9_226 ROW14 BP9 cap_cmim w=1.14u l=1.14u
XCB9_227 ROW14 BP9 cap_cmim w=1.14u l=1.14u
XCB9_228 ROW14 BP9 cap_cmim w=1.14u l=1.14u
XCB9_229 ROW14 BP9 cap_cmim w=1.14u l=1.14u
XCB9_230 ROW14 BP9 cap_cmim w=1.14u l=1.14u
XCB9_231 ROW14 BP9 cap_cmim w=1.14u l=1.14u
XCB9_232 ROW14 BP9 cap_cmim w=1.14u l=1.14u
XCB9_233 ROW14 BP9 cap_cmim w=1.14u l=1.14u
XCB9_234 ROW14 BP9 cap_cmim w=1.14u l=1.14u
XCB9_235 ROW14 BP9 cap_cmim w=1.14u l=1.14u
XCB9_236 ROW14 BP9 cap_cmim w=1.14u l=1.14u
XCB9_237 ROW14 BP9 cap_cmim w=1.14u l=1.14u
XCB9_238 ROW14 BP9 cap_cmim w=1.14u l=1.14u
XCB9_239 ROW14 BP9 cap_cmim w=1.14u l=1.14u
RROW15 TOP ROW15 10
XCB9_240 ROW15 BP9 cap_cmim w=1.14u l=1.14u
XCB9_241 ROW15 BP9 cap_cmim w=1.14u l=1.14u
XCB9_242 ROW15 BP9 cap_cmim w=1.14u l=1.14u
XCB9_243 ROW15 BP9 cap_cmim w=1.14u l=1.14u
XCB9_244 ROW15 BP9 cap_cmim w=1.14u l=1.14u
XCB9_245 ROW15 BP9 cap_cmim w=1.14u l=1.14u
XCB9_246 ROW15 BP9 cap_cmim w=1.14u l=1.14u
XCB9_247 ROW15 BP9 cap_cmim w=1.14u l=1.14u
XCB9_248 ROW15 BP9 cap_cmim w=1.14u l=1.14u
XCB9_249 ROW15 BP9 cap_cmim w=1.14u l=1.14u
XCB9_250 ROW15 BP9 cap_cmim w=1.14u l=1.14u
XCB9_251 ROW15 BP9 cap_cmim w=1.14u l=1.14u
XCB9_252 ROW15 BP9 cap_cmim w=1.14u l=1.14u
XCB9_253 ROW15 BP9 cap_cmim w=1.14u l=1.14u
XCB9_254 ROW15 BP9 cap_cmim w=1.14u l=1.14u
XCB9_255 ROW15 BP9 cap_cmim w=1.14u l=1.14u
RROW16 TOP ROW16 10
XCB9_256 ROW16 BP9 cap_cmim w=1.14u l=1.14u
XCB9_257 ROW16 BP9 cap_cmim w=1.14u l=1.14u
XCB9_258 ROW16 BP9 cap_cmim w=1.14u l=1.14u
XCB9_259 ROW16 BP9 cap_cmim w=1.14u l=1.14u
XCB9_260 ROW16 BP9 cap_cmim w=1.14u l=1.14u
XCB9_261 ROW16 BP9 cap_cmim w=1.14u l=1.14u
XCB9_262 ROW16 BP9 cap_cmim w=1.14u l=1.14u
XCB9_263 ROW16 BP9 cap_cmim w=1.14u l=1.14u
XCB9_264 ROW16 BP9 cap_cmim w=1.14u l=1.14u
XCB9_265 ROW16 BP9 cap_cmim w=1.14u l=1.14u
XCB9_266 ROW16 BP9 cap_cmim w=1.14u l=1.14u
XCB9_267 ROW16 BP9 cap_cmim w=1.14u l=1.14u
XCB9_268 ROW16 BP9 cap_cmim w=1.14u l=1.14u
XCB9_269 ROW16 BP9 cap_cmim w=1.14u l=1.14u
XCB9_270 ROW16 BP9 cap_cmim w=1.14u l=1.14u
XCB9_271 ROW16 BP9 cap_cmim w=1.14u l=1.14u
RROW17 TOP ROW17 10
XCB9_272 ROW17 BP9 cap_cmim w=1.14u l=1.14u
XCB9_273 ROW17 BP9 cap_cmim w=1.14u l=1.14u
XCB9_274 ROW17 BP9 cap_cmim w=1.14u l=1.14u
XCB9_275 ROW17 BP9 cap_cmim w=1.14u l=1.14u
XCB9_276 ROW17 BP9 cap_cmim w=1.14u l=1.14u
XCB9_277 ROW17 BP9 cap_cmim w=1.14u l=1.14u
XCB9_278 ROW17 BP9 cap_cmim w=1.14u l=1.14u
XCB9_279 ROW17 BP9 cap_cmim w=1.14u l=1.14u
XCB9_280 ROW17 BP9 cap_cmim w=1.14u l=1.14u
XCB9_281 ROW17 BP9 cap_cmim w=1.14u l=1.14u
XCB9_282 ROW17 BP9 cap_cmim w=1.14u l=1.14u
XCB9_283 ROW17 BP9 cap_cmim w=1.14u l=1.14u
XCB9_284 ROW17 BP9 cap_cmim w=1.14u l=1.14u
XCB9_285 ROW17 BP9 cap_cmim w=1.14u l=1.14u
XCB9_286 ROW17 BP9 cap_cmim w=1.14u l=1.14u
XCB9_287 ROW17 BP9 cap_cmim w=1.14u l=1.14u
RROW18 TOP ROW18 10
XCB9_288 ROW18 BP9 cap_cmim w=1.14u l=1.14u
XCB9_289 ROW18 BP9 cap_cmim w=1.14u l=1.14u
XCB9_290 ROW18 BP9 cap_cmim w=1.14u l=1.14u
XCB9_291 ROW18 BP9 cap_cmim w=1.14u l=1.14u
XCB9_292 ROW18 BP9 cap_cmim w=1.14u l=1.14u
XCB9_293 ROW18 BP9 cap_cmim w=1.14u l=1.14u
XCB9_294 ROW18 BP9 cap_cmim w=1.14u l=1.14u
XCB9_295 ROW18 BP9 cap_cmim w=1.14u l=1.14u
XCB9_296 ROW18 BP9 cap_cmim w=1.14u l=1.14u
XCB9_297 ROW18 BP9 cap_cmim w=1.14u l=1.14u
XCB9_298 ROW18 BP9 cap_cmim w=1.14u l=1.14u
XCB9_299 ROW18 BP9 cap_cmim w=1.14u l=1.14u
XCB9_300 ROW18 BP9 cap_cmim w=1.14u l=1.14u
XCB9_301 ROW18 BP9 cap_cmim w=1.14u l=1.14u
XCB9_302 ROW18 BP9 cap_cmim w=1.14u l=1.14u
XCB9_303 ROW18 BP9 cap_cmim w=1.14u l=1.14u
RROW19 TOP ROW19 10
XCB9_304 ROW19 BP9 cap_cmim w=1.14u l=1.14u
XCB9_305 ROW19 BP9 cap_cmim w=1.14u l=1.14u
XCB9_306 ROW19 BP9 cap_cmim w=1.14u l=1.14u
XCB9_307 ROW19 BP9 cap_cmim w=1.14u l=1.14u
XCB9_308 ROW19 BP9 cap_cmim w=1.14u l=1.14u
XCB9_309 ROW19 BP9 cap_cmim w=1.14u l=1.14u
XCB9_310 ROW19 BP9 cap_cmim w=1.14u l=1.14u
XCB9_311 ROW19 BP9 cap_cmim w=1.14u l=1.14u
XCB9_312 ROW19 BP9 cap_cmim w=1.14u l=1.14u
XCB9_313 ROW19 BP9 cap_cmim w=1.14u l=1.14u
XCB9_314 ROW19 BP9 cap_cmim w=1.14u l=1.14u
XCB9_315 ROW19 BP9 cap_cmim w=1.14u l=1.14u
XCB9_316 ROW19 BP9 cap_cmim w=1.14u l=1.14u
XCB9_317 ROW19 BP9 cap_cmim w=1.14u l=1.14u
XCB9_318 ROW19 BP9 cap_cmim w=1.14u l=1.14u
XCB9_319 ROW19 BP9 cap_cmim w=1.14u l=1.14u
RROW20 TOP ROW20 10
XCB9_320 ROW20 BP9 cap_cmim w=1.14u l=1.14u
XCB9_321 ROW20 BP9 cap_cmim w=1.14u l=1.14u
XCB9_322 ROW20 BP9 cap_cmim w=1.14u l=1.14u
XCB9_323 ROW20 BP9 cap_cmim w=1.14u l=1.14u
XCB9_324 ROW20 BP9 cap_cmim w=1.14u l=1.14u
XCB9_325 ROW20 BP9 cap_cmim w=1.14u l=1.14u
XCB9_326 ROW20 BP9 cap_cmim w=1.14u l=1.14u
XCB9_327 ROW20 BP9 cap_cmim w=1.14u l=1.14u
XCB9_328 ROW20 BP9 cap_cmim w=1.14u l=1.14u
XCB9_329 ROW20 BP9 cap_cmim w=1.14u l=1.14u
XCB9_330 ROW20 BP9 cap_cmim w=1.14u l=1.14u
XCB9_331 ROW20 BP9 cap_cmim w=1.14u l=1.14u
XCB9_332 ROW20 BP9 cap_cmim w=1.14u l=1.14u
XCB9_333 ROW20 BP9 cap_cmim w=1.14u l=1.14u
XCB9_334 ROW20 BP9 cap_cmim w=1.14u l=1.14u
XCB9_335 ROW20 BP9 cap_cmim w=1.14u l=1.14u
RROW21 TOP ROW21 10
XCB9_336 ROW21 BP9 cap_cmim w=1.14u l=1.14u
XCB9_337 ROW21 BP9 cap_cmim w=1.14u l=1.14u
XCB9_338 ROW21 BP9 cap_cmim w=1.14u l=1.14u
XCB9_339 ROW21 BP9 cap_cmim w=1.14u l=1.14u
XCB9_340 ROW21 BP9 cap_cmim w=1.14u l=1.14u
XCB9_341 ROW21 BP9 cap_cmim w=1.14u l=1.14u
XCB9_342 ROW21 BP9 cap_cmim w=1.14u l=1.14u
XCB9_343 ROW21 BP9 cap_cmim w=1.14u l=1.14u
XCB9_344 ROW21 BP9 cap_cmim w=1.14u l=1.14u
XCB9_345 ROW21 BP9 cap_cmim w=1.14u l=1.14u
XCB9_346 ROW21 BP9 cap_cmim w=1.14u l=1.14u
XCB9_347 ROW21 BP9 cap_cmim w=1.14u l=1.14u
XCB9_348 ROW21 BP9 cap_cmim w=1.14u l=1.14u
XCB9_349 ROW21 BP9 cap_cmim w=1.14u l=1.14u
XCB9_350 ROW21 BP9 cap_cmim w=1.14u l=1.14u
XCB9_351 ROW21 BP9 cap_cmim w=1.14u l=1.14u
RROW22 TOP ROW22 10
XCB9_352 ROW22 BP9 cap_cmim w=1.14u l=1.14u
XCB9_353 ROW22 BP9 cap_cmim w=1.14u l=1.14u
XCB9_354 ROW22 BP9 cap_cmim w=1.14u l=1.14u
XCB9_355 ROW22 BP9 cap_cmim w=1.14u l=1.14u
XCB9_356 ROW22 BP9 cap_cmim w=1.14u l=1.14u
XCB9_357 ROW22 BP9 cap_cmim w=1.14u l=1.14u
XCB9_358 ROW22 BP9 cap_cmim w=1.14u l=1.14u
XCB9_359 ROW22 BP9 cap_cmim w=1.14u l=1.14u
XCB9_360 ROW22 BP9 cap_cmim w=1.14u l=1.14u
XCB9_361 ROW22 BP9 cap_cmim w=1.14u l=1.14u
XCB9_362 ROW22 BP9 cap_cmim w=1.14u l=1.14u
XCB9_363 ROW22 BP9 cap_cmim w=1.14u l=1.14u
XCB9_364 ROW22 BP9 cap_cmim w=1.14u l=1.14u
XCB9_365 ROW22 BP9 cap_cmim w=1.14u l=1.14u
XCB9_366 ROW22 BP9 cap_cmim w=1.14u l=1.14u
XCB9_367 ROW22 BP9 cap_cmim w=1.14u l=1.14u
RROW23 TOP ROW23 10
XCB9_368 ROW23 BP9 cap_cmim w=1.14u l=1.14u
XCB9_369 ROW23 BP9 cap_cmim w=1.14u l=1.14u
XCB9_370 ROW23 BP9 cap_cmim w=1.14u l=1.14u
XCB9_371 ROW23 BP9 cap_cmim w=1.14u l=1.14u
XCB9_372 ROW23 BP9 cap_cmim w=1.14u l=1.14u
XCB9_373 ROW23 BP9 cap_cmim w=1.14u l=1.14u
XCB9_374 ROW23 BP9 cap_cmim w=1.14u l=1.14u
XCB9_375 ROW23 BP9 cap_cmim w=1.14u l=1.14u
XCB9_376 ROW23 BP9 cap_cmim w=1.14u l=1.14u
XCB9_377 ROW23 BP9 cap_cmim w=1.14u l=1.14u
XCB9_378 ROW23 BP9 cap_cmim w=1.14u l=1.14u
XCB9_379 ROW23 BP9 cap_cmim w=1.14u l=1.14u
XCB9_380 ROW23 BP9 cap_cmim w=1.14u l=1.14u
XCB9_381 ROW23 BP9 cap_cmim w=1.14u l=1.14u
XCB9_382 ROW23 BP9 cap_cmim w=1.14u l=1.14u
XCB9_383 ROW23 BP9 cap_cmim w=1.14u l=1.14u
RROW24 TOP ROW24 10
XCB9_384 ROW24 BP9 cap_cmim w=1.14u l=1.14u
XCB9_385 ROW24 BP9 cap_cmim w=1.14u l=1.14u
XCB9_386 ROW24 BP9 cap_cmim w=1.14u l=1.14u
XCB9_387 ROW24 BP9 cap_cmim w=1.14u l=1.14u
XCB9_388 ROW24 BP9 cap_cmim w=1.14u l=1.14u
XCB9_389 ROW24 BP9 cap_cmim w=1.14u l=1.14u
XCB9_390 ROW24 BP9 cap_cmim w=1.14u l=1.14u
XCB9_391 ROW24 BP9 cap_cmim w=1.14u l=1.14u
XCB9_392 ROW24 BP9 cap_cmim w=1.14u l=1.14u
XCB9_393 ROW24 BP9 cap_cmim w=1.14u l=1.14u
XCB9_394 ROW24 BP9 cap_cmim w=1.14u l=1.14u
XCB9_395 ROW24 BP9 cap_cmim w=1.14u l=1.14u
XCB9_396 ROW24 BP9 cap_cmim w=1.14u l=1.14u
XCB9_397 ROW24 BP9 cap_cmim w=1.14u l=1.14u
XCB9_398 ROW24 BP9 cap_cmim w=1.14u l=1.14u
XCB9_399 ROW24 BP9 cap_cmim w=1.14u l=1.14u
RROW25 TOP ROW25 10
XCB9_400 ROW25 BP9 cap_cmim w=1.14u l=1.14u
XCB9_401 ROW25 BP9 cap_cmim w=1.14u l=1.14u
XCB9_402 ROW25 BP9 cap_cmim w=1.14u l=1.14u
XCB9_403 ROW25 BP9 cap_cmim w=1.14u l=1.14u
XCB9_404 ROW25 BP9 cap_cmim w=1.14u l=1.14u
XCB9_405 ROW25 BP9 cap_cmim w=1.14u l=1.14u
XCB9_406 ROW25 BP9 cap_cmim w=1.14u l=1.14u
XCB9_407 ROW25 BP9 cap_cmim w=1.14u l=1.14u
XCB9_408 ROW25 BP9 cap_cmim w=1.14u l=1.14u
XCB9_409 ROW25 BP9 cap_cmim w=1.14u l=1.14u
XCB9_410 ROW25 BP9 cap_cmim w=1.14u l=1.14u
XCB9_411 ROW25 BP9 cap_cmim w=1.14u l=1.14u
XCB9_412 ROW25 BP9 cap_cmim w=1.14u l=1.14u
XCB9_413 ROW25 BP9 cap_cmim w=1.14u l=1.14u
XCB9_414 ROW25 BP9 cap_cmim w=1.14u l=1.14u
XCB9_415 ROW25 BP9 cap_cmim w=1.14u l=1.14u
RROW26 TOP ROW26 10
XCB9_416 ROW26 BP9 cap_cmim w=1.14u l=1.14u
XCB9_417 ROW26 BP9 cap_cmim w=1.14u l=1.14u
XCB9_418 ROW26 BP9 cap_cmim w=1.14u l=1.14u
XCB9_419 ROW26 BP9 cap_cmim w=1.14u l=1.14u
XCB9_420 ROW26 BP9 cap_cmim w=1.14u l=1.14u
XCB9_421 ROW26 BP9 cap_cmim w=1.14u l=1.14u
XCB9_422 ROW26 BP9 cap_cmim w=1.14u l=1.14u
XCB9_423 ROW26 BP9 cap_cmim w=1.14u l=1.14u
XCB9_424 ROW26 BP9 cap_cmim w=1.14u l=1.14u
XCB9_425 ROW26 BP9 cap_cmim w=1.14u l=1.14u
XCB9_426 ROW26 BP9 cap_cmim w=1.14u l=1.14u
XCB9_427 ROW26 BP9 cap_cmim w=1.14u l=1.14u
XCB9_428 ROW26 BP9 cap_cmim w=1.14u l=1.14u
XCB9_429 ROW26 BP9 cap_cmim w=1.14u l=1.14u
XCB9_430 ROW26 BP9 cap_cmim w=1.14u l=1.14u
XCB9_431 ROW26 BP9 cap_cmim w=1.14u l=1.14u
RROW27 TOP ROW27 10
XCB9_432 ROW27 BP9 cap_cmim w=1.14u l=1.14u
XCB9_433 ROW27 BP9 cap_cmim w=1.14u l=1.14u
XCB9_434 ROW27 BP9 cap_cmim w=1.14u l=1.14u
XCB9_435 ROW27 BP9 cap_cmim w=1.14u l=1.14u
XCB9_436 ROW27 BP9 cap_cmim w=1.14u l=1.14u
XCB9_437 ROW27 BP9 cap_cmim w=1.14u l=1.14u
XCB9_438 ROW27 BP9 cap_cmim w=1.14u l=1.14u
XCB9_439 ROW27 BP9 cap_cmim w=1.14u l=1.14u
XCB9_440 ROW27 BP9 cap_cmim w=1.14u l=1.14u
XCB9_441 ROW27 BP9 cap_cmim w=1.14u l=1.14u
XCB9_442 ROW27 BP9 cap_cmim w=1.14u l=1.14u
XCB9_443 ROW27 BP9 cap_cmim w=1.14u l=1.14u
XCB9_444 ROW27 BP9 cap_cmim w=1.14u l=1.14u
XCB9_445 ROW27 BP9 cap_cmim w=1.14u l=1.14u
XCB9_446 ROW27 BP9 cap_cmim w=1.14u l=1.14u
XCB9_447 ROW27 BP9 cap_cmim w=1.14u l=1.14u
RROW28 TOP ROW28 10
XCB9_448 ROW28 BP9 cap_cmim w=1.14u l=1.14u
XCB9_449 ROW28 BP9 cap_cmim w=1.14u l=1.14u
XCB9_450 ROW28 BP9 cap_cmim w=1.14u l=1.14u
XCB9_451 ROW28 BP9 cap_cmim w=1.14u l=1.14u
XCB9_452 ROW28 BP9 cap_cmim w=1.14u l=1.14u
XCB9_453 ROW28 BP9 cap_cmim w=1.14u l=1.14u
XCB9_454 ROW28 BP9 cap_cmim w=1.14u l=1.14u
XCB9_455 ROW28 BP9 cap_cmim w=1.14u l=1.14u
XCB9_456 ROW28 BP9 cap_cmim w=1.14u l=1.14u
XCB9_457 ROW28 BP9 cap_cmim w=1.14u l=1.14u
XCB9_458 ROW28 BP9 cap_cmim w=1.14u l=1.14u
XCB9_459 ROW28 BP9 cap_cmim w=1.14u l=1.14u
XCB9_460 ROW28 BP9 cap_cmim w=1.14u l=1.14u
XCB9_461 ROW28 BP9 cap_cmim w=1.14u l=1.14u
XCB9_462 ROW28 BP9 cap_cmim w=1.14u l=1.14u
XCB9_463 ROW28 BP9 cap_cmim w=1.14u l=1.14u
RROW29 TOP ROW29 10
XCB9_464 ROW29 BP9 cap_cmim w=1.14u l=1.14u
XCB9_465 ROW29 BP9 cap_cmim w=1.14u l=1.14u
XCB9_466 ROW29 BP9 cap_cmim w=1.14u l=1.14u
XCB9_467 ROW29 BP9 cap_cmim w=1.14u l=1.14u
XCB9_468 ROW29 BP9 cap_cmim w=1.14u l=1.14u
XCB9_469 ROW29 BP9 cap_cmim w=1.14u l=1.14u
XCB9_470 ROW29 BP9 cap_cmim w=1.14u l=1.14u
XCB9_471 ROW29 BP9 cap_cmim w=1.14u l=1.14u
XCB9_472 ROW29 BP9 cap_cmim w=1.14u l=1.14u
XCB9_473 ROW29 BP9 cap_cmim w=1.14u l=1.14u
XCB9_474 ROW29 BP9 cap_cmim w=1.14u l=1.14u
XCB9_475 ROW29 BP9 cap_cmim w=1.14u l=1.14u
XCB9_476 ROW29 BP9 cap_cmim w=1.14u l=1.14u
XCB9_477 ROW29 BP9 cap_cmim w=1.14u l=1.14u
XCB9_478 ROW29 BP9 cap_cmim w=1.14u l=1.14u
XCB9_479 ROW29 BP9 cap_cmim w=1.14u l=1.14u
RROW30 TOP ROW30 10
XCB9_480 ROW30 BP9 cap_cmim w=1.14u l=1.14u
XCB9_481 ROW30 BP9 cap_cmim w=1.14u l=1.14u
XCB9_482 ROW30 BP9 cap_cmim w=1.14u l=1.14u
XCB9_483 ROW30 BP9 cap_cmim w=1.14u l=1.14u
XCB9_484 ROW30 BP9 cap_cmim w=1.14u l=1.14u
XCB9_485 ROW30 BP9 cap_cmim w=1.14u l=1.14u
XCB9_486 ROW30 BP9 cap_cmim w=1.14u l=1.14u
XCB9_487 ROW30 BP9 cap_cmim w=1.14u l=1.14u
XCB9_488 ROW30 BP9 cap_cmim w=1.14u l=1.14u
XCB9_489 ROW30 BP9 cap_cmim w=1.14u l=1.14u
XCB9_490 ROW30 BP9 cap_cmim w=1.14u l=1.14u
XCB9_491 ROW30 BP9 cap_cmim w=1.14u l=1.14u
XCB9_492 ROW30 BP9 cap_cmim w=1.14u l=1.14u
XCB9_493 ROW30 BP9 cap_cmim w=1.14u l=1.14u
XCB9_494 ROW30 BP9 cap_cmim w=1.14u l=1.14u
XCB9_495 ROW30 BP9 cap_cmim w=1.14u l=1.14u
RROW31 TOP ROW31 10
XCB9_496 ROW31 BP9 cap_cmim w=1.14u l=1.14u
XCB9_497 ROW31 BP9 cap_cmim w=1.14u l=1.14u
XCB9_498 ROW31 BP9 cap_cmim w=1.14u l=1.14u
XCB9_499 ROW31 BP9 cap_cmim w=1.14u l=1.14u
XCB9_500 ROW31 BP9 cap_cmim w=1.14u l=1.14u
XCB9_501 ROW31 BP9 cap_cmim w=1.14u l=1.14u
XCB9_502 ROW31 BP9 cap_cmim w=1.14u l=1.14u
XCB9_503 ROW31 BP9 cap_cmim w=1.14u l=1.14u
XCB9_504 ROW31 BP9 cap_cmim w=1.14u l=1.14u
XCB9_505 ROW31 BP9 cap_cmim w=1.14u l=1.14u
XCB9_506 ROW31 BP9 cap_cmim w=1.14u l=1.14u
XCB9_507 ROW31 BP9 cap_cmim w=1.14u l=1.14u
XCB9_508 ROW31 BP9 cap_cmim w=1.14u l=1.14u
XCB9_509 ROW31 BP9 cap_cmim w=1.14u l=1.14u
XCB9_510 ROW31 BP9 cap_cmim w=1.14u l=1.14u
XCB9_511 ROW31 BP9 cap_cmim w=1.14u l=1.14u
RROW32 TOP ROW32 10
XCB8_0 ROW32 BP8 cap_cmim w=1.14u l=1.14u
XCB8_1 ROW32 BP8 cap_cmim w=1.14u l=1.14u
XCB8_2 ROW32 BP8 cap_cmim w=1.14u l=1.14u
XCB8_3 ROW32 BP8 cap_cmim w=1.14u l=1.14u
XCB8_4 ROW32 BP8 cap_cmim w=1.14u l=1.14u
XCB8_5 ROW32 BP8 cap_cmim w=1.14u l=1.14u
XCB8_6 ROW32 BP8 cap_cmim w=1.14u l=1.14u
XCB8_7 ROW32 BP8 cap_cmim w=1.14u l=1.14u
XCB8_8 ROW32 BP8 cap_cmim w=1.14u l=1.14u
XCB8_9 ROW32 BP8 cap_cmim w=1.14u l=1.14u
XCB8_10 ROW32 BP8 cap_cmim w=1.14u l=1.14u
XCB8_11 ROW32 BP8 cap_cmim w=1.14u l=1.14u
XCB8_12 ROW32 BP8 cap_cmim w=1.14u l=1.14u
XCB8_13 ROW32 BP8 cap_cmim w=1.14u l=1.14u
XCB8_14 ROW32 BP8 cap_cmim w=1.14u l=1.14u
XCB8_15 ROW32 BP8 cap_cmim w=1.14u l=1.14u
RROW33 TOP ROW33 10
XCB8_16 ROW33 BP8 cap_cmim w=1.14u l=1.14u
XCB8_17 ROW33 BP8 cap_cmim w=1.14u l=1.14u
XCB8_18 ROW33 BP8 cap_cmim w=1.14u l=1.14u
XCB8_19 ROW33 BP8 cap_cmim w=1.14u l=1.14u
XCB8_20 ROW33 BP8 cap_cmim w=1.14u l=1.14u
XCB8_21 ROW33 BP8 cap_cmim w=1.14u l=1.14u
XCB8_22 ROW33 BP8 cap_cmim w=1.14u l=1.14u
XCB8_23 ROW33 BP8 cap_cmim w=1.14u l=1.14u
XCB8_24 ROW33 BP8 cap_cmim w=1.14u l=1.14u
XCB8_25 ROW33 BP8 cap_cmim w=1.14u l=1.14u
XCB8_26 ROW33 BP8 cap_cmim w=1.14u l=1.14u
XCB8_27 ROW33 BP8 cap_cmim w=1.14u l=1.14u
XCB8_28 ROW33 BP8 cap_cmim w=1.14u l=1.14u
XCB8_29 ROW33 BP8 cap_cmim w=1.14u l=1.14u
XCB8_30 ROW33 BP8 cap_cmim w=1.14u l=1.14u
XCB8_31 ROW33 BP8 cap_cmim w=1.14u l=1.14u
RROW34 TOP ROW34 10
XCB8_32 ROW34 BP8 cap_cmim w=1.14u l=1.14u
XCB8_33 ROW34 BP8 cap_cmim w=1.14u l=1.14u
XCB8_34 ROW34 BP8 cap_cmim w=1.14u l=1.14u
XCB8_35 ROW34 BP8 cap_cmim w=1.14u l=1.14u
XCB8_36 ROW34 BP8 cap_cmim w=1.14u l=1.14u
XCB8_37 ROW34 BP8 cap_cmim w=1.14u l=1.14u
XCB8_38 ROW34 BP8 cap_cmim w=1.14u l=1.14u
XCB8_39 ROW34 BP8 cap_cmim w=1.14u l=1.14u
XCB8_40 ROW34 BP8 cap_cmim w=1.14u l=1.14u
XCB8_41 ROW34 BP8 cap_cmim w=1.14u l=1.14u
XCB8_42 ROW34 BP8 cap_cmim w=1.14u l=1.14u
XCB8_43 ROW34 BP8 cap_cmim w=1.14u l=1.14u
XCB8_44 ROW34 BP8 cap_cmim w=1.14u l=1.14u
XCB8_45 ROW34 BP8 cap_cmim w=1.14u l=1.14u
XCB8_46 ROW34 BP8 cap_cmim w=1.14u l=1.14u
XCB8_47 ROW34 BP8 cap_cmim w=1.14u l=1.14u
RROW35 TOP ROW35 10
XCB8_48 ROW35 BP8 cap_cmim w=1.14u l=1.14u
XCB8_49 ROW35 BP8 cap_cmim w=1.14u l=1.14u
XCB8_50 ROW35 BP8 cap_cmim w=1.14u l=1.14u
XCB8_51 ROW35 BP8 cap_cmim w=1.14u l=1.14u
XCB8_52 ROW35 BP8 cap_cmim w=1.14u l=1.14u
XCB8_53 ROW35 BP8 cap_cmim w=1.14u l=1.14u
XCB8_54 ROW35 BP8 cap_cmim w=1.14u l=1.14u
XCB8_55 ROW35 BP8 cap_cmim w=1.14u l=1.14u
XCB8_56 ROW35 BP8 cap_cmim w=1.14u l=1.14u
XCB8_57 ROW35 BP8 cap_cmim w=1.14u l=1.14u
XCB8_58 ROW35 BP8 cap_cmim w=1.14u l=1.14u
XCB8_59 ROW35 BP8 cap_cmim w=1.14u l=1.14u
XCB8_60 ROW35 BP8 cap_cmim w=1.14u l=1.14u
XCB8_61 ROW35 BP8 cap_cmim w=1.14u l=1.14u
XCB8_62 ROW35 BP8 cap_cmim w=1.14u l=1.14u
XCB8_63 ROW35 BP8 cap_cmim w=1.14u l=1.14u
RROW36 TOP ROW36 10
XCB8_64 ROW36 BP8 cap_cmim w=1.14u l=1.14u
XCB8_65 ROW36 BP8 cap_cmim w=1.14u l=1.14u
XCB8_66 ROW36 BP8 cap_cmim w=1.14u l=1.14u
XCB8_67 ROW36 BP8 cap_cmim w=1.14u l=1.14u
XCB8_68 ROW36 BP8 cap_cmim w=1.14u l=1.14u
XCB8_69 ROW36 BP8 cap_cmim w=1.14u l=1.14u
XCB8_70 ROW36 BP8 cap_cmim w=1.14u l=1.14u
XCB8_71 ROW36 BP8 cap_cmim w=1.14u l=1.14u
XCB8_72 ROW36 BP8 cap_cmim w=1.14u l=1.14u
XCB8_73 ROW36 BP8 cap_cmim w=1.14u l=1.14u
XCB8_74 ROW36 BP8 cap_cmim w=1.14u l=1.14u
XCB8_75 ROW36 BP8 cap_cmim w=1.14u l=1.14u
XCB8_76 ROW36 BP8 cap_cmim w=1.14u l=1.14u
XCB8_77 ROW36 BP8 cap_cmim w=1.14u l=1.14u
XCB8_78 ROW36 BP8 cap_cmim w=1.14u l=1.14u
XCB8_79 ROW36 BP8 cap_cmim w=1.14u l=1.14u
RROW37 TOP ROW37 10
XCB8_80 ROW37 BP8 cap_cmim w=1.14u l=1.14u
XCB8_81 ROW37 BP8 cap_cmim w=1.14u l=1.14u
XCB8_82 ROW37 BP8 cap_cmim w=1.14u l=1.14u
XCB8_83 ROW37 BP8 cap_cmim w=1.14u l=1.14u
XCB8_84 ROW37 BP8 cap_cmim w=1.14u l=1.14u
XCB8_85 ROW37 BP8 cap_cmim w=1.14u l=1.14u
XCB8_86 ROW37 BP8 cap_cmim w=1.14u l=1.14u
XCB8_87 ROW37 BP8 cap_cmim w=1.14u l=1.14u
XCB8_88 ROW37 BP8 cap_cmim w=1.14u l=1.14u
XCB8_89 ROW37 BP8 cap_cmim w=1.14u l=1.14u
XCB8_90 ROW37 BP8 cap_cmim w=1.14u l=1.14u
XCB8_91 ROW37 BP8 cap_cmim w=1.14u l=1.14u
XCB8_92 ROW37 BP8 cap_cmim w=1.14u l=1.14u
XCB8_93 ROW37 BP8 cap_cmim w=1.14u l=1.14u
XCB8_94 ROW37 BP8 cap_cmim w=1.14u l=1.14u
XCB8_95 ROW37 BP8 cap_cmim w=1.14u l=1.14u
RROW38 TOP ROW38 10
XCB8_96 ROW38 BP8 cap_cmim w=1.14u l=1.14u
XCB8_97 ROW38 BP8 cap_cmim w=1.14u l=1.14u
XCB8_98 ROW38 BP8 cap_cmim w=1.14u l=1.14u
XCB8_99 ROW38 BP8 cap_cmim w=1.14u l=1.14u
XCB8_100 ROW38 BP8 cap_cmim w=1.14u l=1.14u
XCB8_101 ROW38 BP8 cap_cmim w=1.14u l=1.14u
XCB8_102 ROW38 BP8 cap_cmim w=1.14u l=1.14u
XCB8_103 ROW38 BP8 cap_cmim w=1.14u l=1.14u
XCB8_104 ROW38 BP8 cap_cmim w=1.14u l=1.14u
XCB8_105 ROW38 BP8 cap_cmim w=1.14u l=1.14u
XCB8_106 ROW38 BP8 cap_cmim w=1.14u l=1.14u
XCB8_107 ROW38 BP8 cap_cmim w=1.14u l=1.14u
XCB8_108 ROW38 BP8 cap_cmim w=1.14u l=1.14u
XCB8_109 ROW38 BP8 cap_cmim w=1.14u l=1.14u
XCB8_110 ROW38 BP8 cap_cmim w=1.14u l=1.14u
XCB8_111 ROW38 BP8 cap_cmim w=1.14u l=1.14u
RROW39 TOP ROW39 10
XCB8_112 ROW39 BP8 cap_cmim w=1.14u l=1.14u
XCB8_113 ROW39 BP8 cap_cmim w=1.14u l=1.14u
XCB8_114 ROW39 BP8 cap_cmim w=1.14u l=1.14u
XCB8_115 ROW39 BP8 cap_cmim w=1.14u l=1.14u
XCB8_116 ROW39 BP8 cap_cmim w=1.14u l=1.14u
XCB8_117 ROW39 BP8 cap_cmim w=1.14u l=1.14u
XCB8_118 ROW39 BP8 cap_cmim w=1.14u l=1.14u
XCB8_119 ROW39 BP8 cap_cmim w=1.14u l=1.14u
XCB8_120 ROW39 BP8 cap_cmim w=1.14u l=1.14u
XCB8_121 ROW39 BP8 cap_cmim w=1.14u l=1.14u
XCB8_122 ROW39 BP8 cap_cmim w=1.14u l=1.14u
XCB8_123 ROW39 BP8 cap_cmim w=1.14u l=1.14u
XCB8_124 ROW39 BP8 cap_cmim w=1.14u l=1.14u
XCB8_125 ROW39 BP8 cap_cmim w=1.14u l=1.14u
XCB8_126 ROW39 BP8 cap_cmim w=1.14u l=1.14u
XCB8_127 ROW39 BP8 cap_cmim w=1.14u l=1.14u
RROW40 TOP ROW40 10
XCB8_128 ROW40 BP8 cap_cmim w=1.14u l=1.14u
XCB8_129 ROW40 BP8 cap_cmim w=1.14u l=1.14u
XCB8_130 ROW40 BP8 cap_cmim w=1.14u l=1.14u
XCB8_131 ROW40 BP8 cap_cmim w=1.14u l=1.14u
XCB8_132 ROW40 BP8 cap_cmim w=1.14u l=1.14u
XCB8_133 ROW40 BP8 cap_cmim w=1.14u l=1.14u
XCB8_134 ROW40 BP8 cap_cmim w=1.14u l=1.14u
XCB8_135 ROW40 BP8 cap_cmim w=1.14u l=1.14u
XCB8_136 ROW40 BP8 cap_cmim w=1.14u l=1.14u
XCB8_137 ROW40 BP8 cap_cmim w=1.14u l=1.14u
XCB8_138 ROW40 BP8 cap_cmim w=1.14u l=1.14u
XCB8_139 ROW40 BP8 cap_cmim w=1.14u l=1.14u
XCB8_140 ROW40 BP8 cap_cmim w=1.14u l=1.14u
XCB8_141 ROW40 BP8 cap_cmim w=1.14u l=1.14u
XCB8_142 ROW40 BP8 cap_cmim w=1.14u l=1.14u
XCB8_143 ROW40 BP8 cap_cmim w=1.14u l=1.14u
RROW41 TOP ROW41 10
XCB8_144 ROW41 BP8 cap_cmim w=1.14u l=1.14u
XCB8_145 ROW41 BP8 cap_cmim w=1.14u l=1.14u
XCB8_146 ROW41 BP8 cap_cmim w=1.14u l=1.14u
XCB8_147 ROW41 BP8 cap_cmim w=1.14u l=1.14u
XCB8_148 ROW41 BP8 cap_cmim w=1.14u l=1.14u
XCB8_149 ROW41 BP8 cap_cmim w=1.14u l=1.14u
XCB8_150 ROW41 BP8 cap_cmim w=1.14u l=1.14u
XCB8_151 ROW41 BP8 cap_cmim w=1.14u l=1.14u
XCB8_152 ROW41 BP8 cap_cmim w=1.14u l=1.14u
XCB8_153 ROW41 BP8 cap_cmim w=1.14u l=1.14u
XCB8_154 ROW41 BP8 cap_cmim w=1.14u l=1.14u
XCB8_155 ROW41 BP8 cap_cmim w=1.14u l=1.14u
XCB8_156 ROW41 BP8 cap_cmim w=1.14u l=1.14u
XCB8_157 ROW41 BP8 cap_cmim w=1.14u l=1.14u
XCB8_158 ROW41 BP8 cap_cmim w=1.14u l=1.14u
XCB8_159 ROW41 BP8 cap_cmim w=1.14u l=1.14u
RROW42 TOP ROW42 10
XCB8_160 ROW42 BP8 cap_cmim w=1.14u l=1.14u
XCB8_161 ROW42 BP8 cap_cmim w=1.14u l=1.14u
XCB8_162 ROW42 BP8 cap_cmim w=1.14u l=1.14u
XCB8_163 ROW42 BP8 cap_cmim w=1.14u l=1.14u
XCB8_164 ROW42 BP8 cap_cmim w=1.14u l=1.14u
XCB8_165 ROW42 BP8 cap_cmim w=1.14u l=1.14u
XCB8_166 ROW42 BP8 cap_cmim w=1.14u l=1.14u
XCB8_167 ROW42 BP8 cap_cmim w=1.14u l=1.14u
XCB8_168 ROW42 BP8 cap_cmim w=1.14u l=1.14u
XCB8_169 ROW42 BP8 cap_cmim w=1.14u l=1.14u
XCB8_170 ROW42 BP8 cap_cmim w=1.14u l=1.14u
XCB8_171 ROW42 BP8 cap_cmim w=1.14u l=1.14u
XCB8_172 ROW42 BP8 cap_cmim w=1.14u l=1.14u
XCB8_173 ROW42 BP8 cap_cmim w=1.14u l=1.14u
XCB8_174 ROW42 BP8 cap_cmim w=1.14u l=1.14u
XCB8_175 ROW42 BP8 cap_cmim w=1.14u l=1.14u
RROW43 TOP ROW43 10
XCB8_176 ROW43 BP8 cap_cmim w=1.14u l=1.14u
XCB8_177 ROW43 BP8 cap_cmim w=1.14u l=1.14u
XCB8_178 ROW43 BP8 cap_cmim w=1.14u l=1.14u
XCB8_179 ROW43 BP8 cap_cmim w=1.14u l=1.14u
XCB8_180 ROW43 BP8 cap_cmim w=1.14u l=1.14u
XCB8_181 ROW43 BP8 cap_cmim w=1.14u l=1.14u
XCB8_182 ROW43 BP8 cap_cmim w=1.14u l=1.14u
XCB8_183 ROW43 BP8 cap_cmim w=1.14u l=1.14u
XCB8_184 ROW43 BP8 cap_cmim w=1.14u l=1.14u
XCB8_185 ROW43 BP8 cap_cmim w=1.14u l=1.14u
XCB8_186 ROW43 BP8 cap_cmim w=1.14u l=1.14u
XCB8_187 ROW43 BP8 cap_cmim w=1.14u l=1.14u
XCB8_188 ROW43 BP8 cap_cmim w=1.14u l=1.14u
XCB8_189 ROW43 BP8 cap_cmim w=1.14u l=1.14u
XCB8_190 ROW43 BP8 cap_cmim w=1.14u l=1.14u
XCB8_191 ROW43 BP8 cap_cmim w=1.14u l=1.14u
RROW44 TOP ROW44 10
XCB8_192 ROW44 BP8 cap_cmim w=1.14u l=1.14u
XCB8_193 ROW44 BP8 cap_cmim w=1.14u l=1.14u
XCB8_194 ROW44 BP8 cap_cmim w=1.14u l=1.14u
XCB8_195 ROW44 BP8 cap_cmim w=1.14u l=1.14u
XCB8_196 ROW44 BP8 cap_cmim w=1.14u l=1.14u
XCB8_197 ROW44 BP8 cap_cmim w=1.14u l=1.14u
XCB8_198 ROW44 BP8 cap_cmim w=1.14u l=1.14u
XCB8_199 ROW44 BP8 cap_cmim w=1.14u l=1.14u
XCB8_200 ROW44 BP8 cap_cmim w=1.14u l=1.14u
XCB8_201 ROW44 BP8 cap_cmim w=1.14u l=1.14u
XCB8_202 ROW44 BP8 cap_cmim w=1.14u l=1.14u
XCB8_203 ROW44 BP8 cap_cmim w=1.14u l=1.14u
XCB8_204 ROW44 BP8 cap_cmim w=1.14u l=1.14u
XCB8_205 ROW44 BP8 cap_cmim w=1.14u l=1.14u
XCB8_206 ROW44 BP8 cap_cmim w=1.14u l=1.14u
XCB8_207 ROW44 BP8 cap_cmim w=1.14u l=1.14u
RROW45 TOP ROW45 10
XCB8_208 ROW45 BP8 cap_cmim w=1.14u l=1.14u
XCB8_209 ROW45 BP8 cap_cmim w=1.14u l=1.14u
XCB8_210 ROW45 BP8 cap_cmim w=1.14u l=1.14u
XCB8_211 ROW45 BP8 cap_cmim w=1.14u l=1.14u
XCB8_212 ROW45 BP8 cap_cmim w=1.14u l=1.14u
XCB8_213 ROW45 BP8 cap_cmim w=1.14u l=1.14u
XCB8_214 ROW45 BP8 cap_cmim w=1.14u l=1.14u
XCB8_215 ROW45 BP8 cap_cmim w=1.14u l=1.14u
XCB8_216 ROW45 BP8 cap_cmim w=1.14u l=1.14u
XCB8_217 ROW45 BP8 cap_cmim w=1.14u l=1.14u
XCB8_218 ROW45 BP8 cap_cmim w=1.14u l=1.14u
XCB8_219 ROW45 BP8 cap_cmim w=1.14u l=1.14u
XCB8_220 ROW45 BP8 cap_cmim w=1.14u l=1.14u
XCB8_221 ROW45 BP8 cap_cmim w=1.14u l=1.14u
XCB8_222 ROW45 BP8 cap_cmim w=1.14u l=1.14u
XCB8_223 ROW45 BP8 cap_cmim w=1.14u l=1.14u
RROW46 TOP ROW46 10
XCB8_224 ROW46 BP8 cap_cmim w=1.14u l=1.14u
XCB8_225 ROW46 BP8 cap_cmim w=1.14u l=1.14u
XCB8_226 ROW46 BP8 cap_cmim w=1.14u l=1.14u
XCB8_227 ROW46 BP8 cap_cmim w=1.14u l=1.14u
XCB8_228 ROW46 BP8 cap_cmim w=1.14u l=1.14u
XCB8_229 ROW46 BP8 cap_cmim w=1.14u l=1.14u
XCB8_230 ROW46 BP8 cap_cmim w=1.14u l=1.14u
XCB8_231 ROW46 BP8 cap_cmim w=1.14u l=1.14u
XCB8_232 ROW46 BP8 cap_cmim w=1.14u l=1.14u
XCB8_233 ROW46 BP8 cap_cmim w=1.14u l=1.14u
XCB8_234 ROW46 BP8 cap_cmim w=1.14u l=1.14u
XCB8_235 ROW46 BP8 cap_cmim w=1.14u l=1.14u
XCB8_236 ROW46 BP8 cap_cmim w=1.14u l=1.14u
XCB8_237 ROW46 BP8 cap_cmim w=1.14u l=1.14u
XCB8_238 ROW46 BP8 cap_cmim w=1.14u l=1.14u
XCB8_239 ROW46 BP8 cap_cmim w=1.14u l=1.14u
RROW47 TOP ROW47 10
XCB8_240 ROW47 BP8 cap_cmim w=1.14u l=1.14u
XCB8_241 ROW47 BP8 cap_cmim w=1.14u l=1.14u
XCB8_242 ROW47 BP8 cap_cmim w=1.14u l=1.14u
XCB8_243 ROW47 BP8 cap_cmim w=1.14u l=1.14u
XCB8_244 ROW47 BP8 cap_cmim w=1.14u l=1.14u
XCB8_245 ROW47 BP8 cap_cmim w=1.14u l=1.14u
XCB8_246 ROW47 BP8 cap_cmim w=1.14u l=1.14u
XCB8_247 ROW47 BP8 cap_cmim w=1.14u l=1.14u
XCB8_248 ROW47 BP8 cap_cmim w=1.14u l=1.14u
XCB8_249 ROW47 BP8 cap_cmim w=1.14u l=1.14u
XCB8_250 ROW47 BP8 cap_cmim w=1.14u l=1.14u
XCB8_251 ROW47 BP8 cap_cmim w=1.14u l=1.14u
XCB8_252 ROW47 BP8 cap_cmim w=1.14u l=1.14u
XCB8_253 ROW47 BP8 cap_cmim w=1.14u l=1.14u
XCB8_254 ROW47 BP8 cap_cmim w=1.14u l=1.14u
XCB8_255 ROW47 BP8 cap_cmim w=1.14u l=1.14u
RROW48 TOP ROW48 10
XCB7_0 ROW48 BP7 cap_cmim w=1.14u l=1.14u
XCB7_1 ROW48 BP7 cap_cmim w=1.14u l=1.14u
XCB7_2 ROW48 BP7 cap_cmim w=1.14u l=1.14u
XCB7_3 ROW48 BP7 cap_cmim w=1.14u l=1.14u
XCB7_4 ROW48 BP7 cap_cmim w=1.14u l=1.14u
XCB7_5 ROW48 BP7 cap_cmim w=1.14u l=1.14u
XCB7_6 ROW48 BP7 cap_cmim w=1.14u l=1.14u
XCB7_7 ROW48 BP7 cap_cmim w=1.14u l=1.14u
XCB7_8 ROW48 BP7 cap_cmim w=1.14u l=1.14u
XCB7_9 ROW48 BP7 cap_cmim w=1.14u l=1.14u
XCB7_10 ROW48 BP7 cap_cmim w=1.14u l=1.14u
XCB7_11 ROW48 BP7 cap_cmim w=1.14u l=1.14u
XCB7_12 ROW48 BP7 cap_cmim w=1.14u l=1.14u
XCB7_13 ROW48 BP7 cap_cmim w=1.14u l=1.14u
XCB7_14 ROW48 BP7 cap_cmim w=1.14u l=1.14u
XCB7_15 ROW48 BP7 cap_cmim w=1.14u l=1.14u
RROW49 TOP ROW49 10
XCB7_16 ROW49 BP7 cap_cmim w=1.14u l=1.14u
XCB7_17 ROW49 BP7 cap_cmim w=1.14u l=1.14u
XCB7_18 ROW49 BP7 cap_cmim w=1.14u l=1.14u
XCB7_19 ROW49 BP7 cap_cmim w=1.14u l=1.14u
XCB7_20 ROW49 BP7 cap_cmim w=1.14u l=1.14u
XCB7_21 ROW49 BP7 cap_cmim w=1.14u l=1.14u
XCB7_22 ROW49 BP7 cap_cmim w=1.14u l=1.14u
XCB7_23 ROW49 BP7 cap_cmim w=1.14u l=1.14u
XCB7_24 ROW49 BP7 cap_cmim w=1.14u l=1.14u
XCB7_25 ROW49 BP7 cap_cmim w=1.14u l=1.14u
XCB7_26 ROW49 BP7 cap_cmim w=1.14u l=1.14u
XCB7_27 ROW49 BP7 cap_cmim w=1.14u l=1.14u
XCB7_28 ROW49 BP7 cap_cmim w=1.14u l=1.14u
XCB7_29 ROW49 BP7 cap_cmim w=1.14u l=1.14u
XCB7_30 ROW49 BP7 cap_cmim w=1.14u l=1.14u
XCB7_31 ROW49 BP7 cap_cmim w=1.14u l=1.14u
RROW50 TOP ROW50 10
XCB7_32 ROW50 BP7 cap_cmim w=1.14u l=1.14u
XCB7_33 ROW50 BP7 cap_cmim w=1.14u l=1.14u
XCB7_34 ROW50 BP7 cap_cmim w=1.14u l=1.14u
XCB7_35 ROW50 BP7 cap_cmim w=1.14u l=1.14u
XCB7_36 ROW50 BP7 cap_cmim w=1.14u l=1.14u
XCB7_37 ROW50 BP7 cap_cmim w=1.14u l=1.14u
XCB7_38 ROW50 BP7 cap_cmim w=1.14u l=1.14u
XCB7_39 ROW50 BP7 cap_cmim w=1.14u l=1.14u
XCB7_40 ROW50 BP7 cap_cmim w=1.14u l=1.14u
XCB7_41 ROW50 BP7 cap_cmim w=1.14u l=1.14u
XCB7_42 ROW50 BP7 cap_cmim w=1.14u l=1.14u
XCB7_43 ROW50 BP7 cap_cmim w=1.14u l=1.14u
XCB7_44 ROW50 BP7 cap_cmim w=1.14u l=1.14u
XCB7_45 ROW50 BP7 cap_cmim w=1.14u l=1.14u
XCB7_46 ROW50 BP7 cap_cmim w=1.14u l=1.14u
XCB7_47 ROW50 BP7 cap_cmim w=1.14u l=1.14u
RROW51 TOP ROW51 10
XCB7_48 ROW51 BP7 cap_cmim w=1.14u l=1.14u
XCB7_49 ROW51 BP7 cap_cmim w=1.14u l=1.14u
XCB7_50 ROW51 BP7 cap_cmim w=1.14u l=1.14u
XCB7_51 ROW51 BP7 cap_cmim w=1.14u l=1.14u
XCB7_52 ROW51 BP7 cap_cmim w=1.14u l=1.14u
XCB7_53 ROW51 BP7 cap_cmim w=1.14u l=1.14u
XCB7_54 ROW51 BP7 cap_cmim w=1.14u l=1.14u
XCB7_55 ROW51 BP7 cap_cmim w=1.14u l=1.14u
XCB7_56 ROW51 BP7 cap_cmim w=1.14u l=1.14u
XCB7_57 ROW51 BP7 cap_cmim w=1.14u l=1.14u
XCB7_58 ROW51 BP7 cap_cmim w=1.14u l=1.14u
XCB7_59 ROW51 BP7 cap_cmim w=1.14u l=1.14u
XCB7_60 ROW51 BP7 cap_cmim w=1.14u l=1.14u
XCB7_61 ROW51 BP7 cap_cmim w=1.14u l=1.14u
XCB7_62 ROW51 BP7 cap_cmim w=1.14u l=1.14u
XCB7_63 ROW51 BP7 cap_cmim w=1.14u l=1.14u
RROW52 TOP ROW52 10
XCB7_64 ROW52 BP7 cap_cmim w=1.14u l=1.14u
XCB7_65 ROW52 BP7 cap_cmim w=1.14u l=1.14u
XCB7_66 ROW52 BP7 cap_cmim w=1.14u l=1.14u
XCB7_67 ROW52 BP7 cap_cmim w=1.14u l=1.14u
XCB7_68 ROW52 BP7 cap_cmim w=1.14u l=1.14u
XCB7_69 ROW52 BP7 cap_cmim w=1.14u l=1.14u
XCB7_70 ROW52 BP7 cap_cmim w=1.14u l=1.14u
XCB7_71 ROW52 BP7 cap_cmim w=1.14u l=1.14u
XCB7_72 ROW52 BP7 cap_cmim w=1.14u l=1.14u
XCB7_73 ROW52 BP7 cap_cmim w=1.14u l=1.14u
XCB7_74 ROW52 BP7 cap_cmim w=1.14u l=1.14u
XCB7_75 ROW52 BP7 cap_cmim w=1.14u l=1.14u
XCB7_76 ROW52 BP7 cap_cmim w=1.14u l=1.14u
XCB7_77 ROW52 BP7 cap_cmim w=1.14u l=1.14u
XCB7_78 ROW52 BP7 cap_cmim w=1.14u l=1.14u
XCB7_79 ROW52 BP7 cap_cmim w=1.14u l=1.14u
RROW53 TOP ROW53 10
XCB7_80 ROW53 BP7 cap_cmim w=1.14u l=1.14u
XCB7_81 ROW53 BP7 cap_cmim w=1.14u l=1.14u
XCB7_82 ROW53 BP7 cap_cmim w=1.14u l=1.14u
XCB7_83 ROW53 BP7 cap_cmim w=1.14u l=1.14u
XCB7_84 ROW53 BP7 cap_cmim w=1.14u l=1.14u
XCB7_85 ROW53 BP7 cap_cmim w=1.14u l=1.14u
XCB7_86 ROW53 BP7 cap_cmim w=1.14u l=1.14u
XCB7_87 ROW53 BP7 cap_cmim w=1.14u l=1.14u
XCB7_88 ROW53 BP7 cap_cmim w=1.14u l=1.14u
XCB7_89 ROW53 BP7 cap_cmim w=1.14u l=1.14u
XCB7_90 ROW53 BP7 cap_cmim w=1.14u l=1.14u
XCB7_91 ROW53 BP7 cap_cmim w=1.14u l=1.14u
XCB7_92 ROW53 BP7 cap_cmim w=1.14u l=1.14u
XCB7_93 ROW53 BP7 cap_cmim w=1.14u l=1.14u
XCB7_94 ROW53 BP7 cap_cmim w=1.14u l=1.14u
XCB7_95 ROW53 BP7 cap_cmim w=1.14u l=1.14u
RROW54 TOP ROW54 10
XCB7_96 ROW54 BP7 cap_cmim w=1.14u l=1.14u
XCB7_97 ROW54 BP7 cap_cmim w=1.14u l=1.14u
XCB7_98 ROW54 BP7 cap_cmim w=1.14u l=1.14u
XCB7_99 ROW54 BP7 cap_cmim w=1.14u l=1.14u
XCB7_100 ROW54 BP7 cap_cmim w=1.14u l=1.14u
XCB7_101 ROW54 BP7 cap_cmim w=1.14u l=1.14u
XCB7_102 ROW54 BP7 cap_cmim w=1.14u l=1.14u
XCB7_103 ROW54 BP7 cap_cmim w=1.14u l=1.14u
XCB7_104 ROW54 BP7 cap_cmim w=1.14u l=1.14u
XCB7_105 ROW54 BP7 cap_cmim w=1.14u l=1.14u
XCB7_106 ROW54 BP7 cap_cmim w=1.14u l=1.14u
XCB7_107 ROW54 BP7 cap_cmim w=1.14u l=1.14u
XCB7_108 ROW54 BP7 cap_cmim w=1.14u l=1.14u
XCB7_109 ROW54 BP7 cap_cmim w=1.14u l=1.14u
XCB7_110 ROW54 BP7 cap_cmim w=1.14u l=1.14u
XCB7_111 ROW54 BP7 cap_cmim w=1.14u l=1.14u
RROW55 TOP ROW55 10
XCB7_112 ROW55 BP7 cap_cmim w=1.14u l=1.14u
XCB7_113 ROW55 BP7 cap_cmim w=1.14u l=1.14u
XCB7_114 ROW55 BP7 cap_cmim w=1.14u l=1.14u
XCB7_115 ROW55 BP7 cap_cmim w=1.14u l=1.14u
XCB7_116 ROW55 BP7 cap_cmim w=1.14u l=1.14u
XCB7_117 ROW55 BP7 cap_cmim w=1.14u l=1.14u
XCB7_118 ROW55 BP7 cap_cmim w=1.14u l=1.14u
XCB7_119 ROW55 BP7 cap_cmim w=1.14u l=1.14u
XCB7_120 ROW55 BP7 cap_cmim w=1.14u l=1.14u
XCB7_121 ROW55 BP7 cap_cmim w=1.14u l=1.14u
XCB7_122 ROW55 BP7 cap_cmim w=1.14u l=1.14u
XCB7_123 ROW55 BP7 cap_cmim w=1.14u l=1.14u
XCB7_124 ROW55 BP7 cap_cmim w=1.14u l=1.14u
XCB7_125 ROW55 BP7 cap_cmim w=1.14u l=1.14u
XCB7_126 ROW55 BP7 cap_cmim w=1.14u l=1.14u
XCB7_127 ROW55 BP7 cap_cmim w=1.14u l=1.14u
RROW56 TOP ROW56 10
XCB6_0 ROW56 BP6 cap_cmim w=1.14u l=1.14u
XCB6_1 ROW56 BP6 cap_cmim w=1.14u l=1.14u
XCB6_2 ROW56 BP6 cap_cmim w=1.14u l=1.14u
XCB6_3 ROW56 BP6 cap_cmim w=1.14u l=1.14u
XCB6_4 ROW56 BP6 cap_cmim w=1.14u l=1.14u
XCB6_5 ROW56 BP6 cap_cmim w=1.14u l=1.14u
XCB6_6 ROW56 BP6 cap_cmim w=1.14u l=1.14u
XCB6_7 ROW56 BP6 cap_cmim w=1.14u l=1.14u
XCB6_8 ROW56 BP6 cap_cmim w=1.14u l=1.14u
XCB6_9 ROW56 BP6 cap_cmim w=1.14u l=1.14u
XCB6_10 ROW56 BP6 cap_cmim w=1.14u l=1.14u
XCB6_11 ROW56 BP6 cap_cmim w=1.14u l=1.14u
XCB6_12 ROW56 BP6 cap_cmim w=1.14u l=1.14u
XCB6_13 ROW56 BP6 cap_cmim w=1.14u l=1.14u
XCB6_14 ROW56 BP6 cap_cmim w=1.14u l=1.14u
XCB6_15 ROW56 BP6 cap_cmim w=1.14u l=1.14u
RROW57 TOP ROW57 10
XCB6_16 ROW57 BP6 cap_cmim w=1.14u l=1.14u
XCB6_17 ROW57 BP6 cap_cmim w=1.14u l=1.14u
XCB6_18 ROW57 BP6 cap_cmim w=1.14u l=1.14u
XCB6_19 ROW57 BP6 cap_cmim w=1.14u l=1.14u
XCB6_20 ROW57 BP6 cap_cmim w=1.14u l=1.14u
XCB6_21 ROW57 BP6 cap_cmim w=1.14u l=1.14u
XCB6_22 ROW57 BP6 cap_cmim w=1.14u l=1.14u
XCB6_23 ROW57 BP6 cap_cmim w=1.14u l=1.14u
XCB6_24 ROW57 BP6 cap_cmim w=1.14u l=1.14u
XCB6_25 ROW57 BP6 cap_cmim w=1.14u l=1.14u
XCB6_26 ROW57 BP6 cap_cmim w=1.14u l=1.14u
XCB6_27 ROW57 BP6 cap_cmim w=1.14u l=1.14u
XCB6_28 ROW57 BP6 cap_cmim w=1.14u l=1.14u
XCB6_29 ROW57 BP6 cap_cmim w=1.14u l=1.14u
XCB6_30 ROW57 BP6 cap_cmim w=1.14u l=1.14u
XCB6_31 ROW57 BP6 cap_cmim w=1.14u l=1.14u
RROW58 TOP ROW58 10
XCB6_32 ROW58 BP6 cap_cmim w=1.14u l=1.14u
XCB6_33 ROW58 BP6 cap_cmim w=1.14u l=1.14u
XCB6_34 ROW58 BP6 cap_cmim w=1.14u l=1.14u
XCB6_35 ROW58 BP6 cap_cmim w=1.14u l=1.14u
XCB6_36 ROW58 BP6 cap_cmim w=1.14u l=1.14u
XCB6_37 ROW58 BP6 cap_cmim w=1.14u l=1.14u
XCB6_38 ROW58 BP6 cap_cmim w=1.14u l=1.14u
XCB6_39 ROW58 BP6 cap_cmim w=1.14u l=1.14u
XCB6_40 ROW58 BP6 cap_cmim w=1.14u l=1.14u
XCB6_41 ROW58 BP6 cap_cmim w=1.14u l=1.14u
XCB6_42 ROW58 BP6 cap_cmim w=1.14u l=1.14u
XCB6_43 ROW58 BP6 cap_cmim w=1.14u l=1.14u
XCB6_44 ROW58 BP6 cap_cmim w=1.14u l=1.14u
XCB6_45 ROW58 BP6 cap_cmim w=1.14u l=1.14u
XCB6_46 ROW58 BP6 cap_cmim w=1.14u l=1.14u
XCB6_47 ROW58 BP6 cap_cmim w=1.14u l=1.14u
RROW59 TOP ROW59 10
XCB6_48 ROW59 BP6 cap_cmim w=1.14u l=1.14u
XCB6_49 ROW59 BP6 cap_cmim w=1.14u l=1.14u
XCB6_50 ROW59 BP6 cap_cmim w=1.14u l=1.14u
XCB6_51 ROW59 BP6 cap_cmim w=1.14u l=1.14u
XCB6_52 ROW59 BP6 cap_cmim w=1.14u l=1.14u
XCB6_53 ROW59 BP6 cap_cmim w=1.14u l=1.14u
XCB6_54 ROW59 BP6 cap_cmim w=1.14u l=1.14u
XCB6_55 ROW59 BP6 cap_cmim w=1.14u l=1.14u
XCB6_56 ROW59 BP6 cap_cmim w=1.14u l=1.14u
XCB6_57 ROW59 BP6 cap_cmim w=1.14u l=1.14u
XCB6_58 ROW59 BP6 cap_cmim w=1.14u l=1.14u
XCB6_59 ROW59 BP6 cap_cmim w=1.14u l=1.14u
XCB6_60 ROW59 BP6 cap_cmim w=1.14u l=1.14u
XCB6_61 ROW59 BP6 cap_cmim w=1.14u l=1.14u
XCB6_62 ROW59 BP6 cap_cmim w=1.14u l=1.14u
XCB6_63 ROW59 BP6 cap_cmim w=1.14u l=1.14u
RROW60 TOP ROW60 10
XCB5_0 ROW60 BP5 cap_cmim w=1.14u l=1.14u
XCB5_1 ROW60 BP5 cap_cmim w=1.14u l=1.14u
XCB5_2 ROW60 BP5 cap_cmim w=1.14u l=1.14u
XCB5_3 ROW60 BP5 cap_cmim w=1.14u l=1.14u
XCB5_4 ROW60 BP5 cap_cmim w=1.14u l=1.14u
XCB5_5 ROW60 BP5 cap_cmim w=1.14u l=1.14u
XCB5_6 ROW60 BP5 cap_cmim w=1.14u l=1.14u
XCB5_7 ROW60 BP5 cap_cmim w=1.14u l=1.14u
XCB5_8 ROW60 BP5 cap_cmim w=1.14u l=1.14u
XCB5_9 ROW60 BP5 cap_cmim w=1.14u l=1.14u
XCB5_10 ROW60 BP5 cap_cmim w=1.14u l=1.14u
XCB5_11 ROW60 BP5 cap_cmim w=1.14u l=1.14u
XCB5_12 ROW60 BP5 cap_cmim w=1.14u l=1.14u
XCB5_13 ROW60 BP5 cap_cmim w=1.14u l=1.14u
XCB5_14 ROW60 BP5 cap_cmim w=1.14u l=1.14u
XCB5_15 ROW60 BP5 cap_cmim w=1.14u l=1.14u
RROW61 TOP ROW61 10
XCB5_16 ROW61 BP5 cap_cmim w=1.14u l=1.14u
XCB5_17 ROW61 BP5 cap_cmim w=1.14u l=1.14u
XCB5_18 ROW61 BP5 cap_cmim w=1.14u l=1.14u
XCB5_19 ROW61 BP5 cap_cmim w=1.14u l=1.14u
XCB5_20 ROW61 BP5 cap_cmim w=1.14u l=1.14u
XCB5_21 ROW61 BP5 cap_cmim w=1.14u l=1.14u
XCB5_22 ROW61 BP5 cap_cmim w=1.14u l=1.14u
XCB5_23 ROW61 BP5 cap_cmim w=1.14u l=1.14u
XCB5_24 ROW61 BP5 cap_cmim w=1.14u l=1.14u
XCB5_25 ROW61 BP5 cap_cmim w=1.14u l=1.14u
XCB5_26 ROW61 BP5 cap_cmim w=1.14u l=1.14u
XCB5_27 ROW61 BP5 cap_cmim w=1.14u l=1.14u
XCB5_28 ROW61 BP5 cap_cmim w=1.14u l=1.14u
XCB5_29 ROW61 BP5 cap_cmim w=1.14u l=1.14u
XCB5_30 ROW61 BP5 cap_cmim w=1.14u l=1.14u
XCB5_31 ROW61 BP5 cap_cmim w=1.14u l=1.14u
RROW62 TOP ROW62 10
XCB4_0 ROW62 BP4 cap_cmim w=1.14u l=1.14u
XCB4_1 ROW62 BP4 cap_cmim w=1.14u l=1.14u
XCB4_2 ROW62 BP4 cap_cmim w=1.14u l=1.14u
XCB4_3 ROW62 BP4 cap_cmim w=1.14u l=1.14u
XCB4_4 ROW62 BP4 cap_cmim w=1.14u l=1.14u
XCB4_5 ROW62 BP4 cap_cmim w=1.14u l=1.14u
XCB4_6 ROW62 BP4 cap_cmim w=1.14u l=1.14u
XCB4_7 ROW62 BP4 cap_cmim w=1.14u l=1.14u
XCB4_8 ROW62 BP4 cap_cmim w=1.14u l=1.14u
XCB4_9 ROW62 BP4 cap_cmim w=1.14u l=1.14u
XCB4_10 ROW62 BP4 cap_cmim w=1.14u l=1.14u
XCB4_11 ROW62 BP4 cap_cmim w=1.14u l=1.14u
XCB4_12 ROW62 BP4 cap_cmim w=1.14u l=1.14u
XCB4_13 ROW62 BP4 cap_cmim w=1.14u l=1.14u
XCB4_14 ROW62 BP4 cap_cmim w=1.14u l=1.14u
XCB4_15 ROW62 BP4 cap_cmim w=1.14u l=1.14u
RROW63 TOP ROW63 10
XCB3_0 ROW63 BP3 cap_cmim w=1.14u l=1.14u
XCB3_1 ROW63 BP3 cap_cmim w=1.14u l=1.14u
XCB3_2 ROW63 BP3 cap_cmim w=1.14u l=1.14u
XCB3_3 ROW63 BP3 cap_cmim w=1.14u l=1.14u
XCB3_4 ROW63 BP3 cap_cmim w=1.14u l=1.14u
XCB3_5 ROW63 BP3 cap_cmim w=1.14u l=1.14u
XCB3_6 ROW63 BP3 cap_cmim w=1.14u l=1.14u
XCB3_7 ROW63 BP3 cap_cmim w=1.14u l=1.14u
XCB2_0 ROW63 BP2 cap_cmim w=1.14u l=1.14u
XCB2_1 ROW63 BP2 cap_cmim w=1.14u l=1.14u
XCB2_2 ROW63 BP2 cap_cmim w=1.14u l=1.14u
XCB2_3 ROW63 BP2 cap_cmim w=1.14u l=1.14u
XCB1_0 ROW63 BP1 cap_cmim w=1.14u l=1.14u
XCB1_1 ROW63 BP1 cap_cmim w=1.14u l=1.14u
XCB0_0 ROW63 BP0 cap_cmim w=1.14u l=1.14u
XCD_0 ROW63 BPD cap_cmim w=1.14u l=1.14u

.ends pleta_cdac
