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
XCB9_0 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_1 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_2 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_3 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_4 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_5 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_6 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_7 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_8 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_9 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_10 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_11 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_12 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_13 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_14 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_15 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_16 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_17 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_18 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_19 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_20 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_21 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_22 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_23 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_24 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_25 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_26 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_27 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_28 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_29 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_30 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_31 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_32 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_33 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_34 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_35 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_36 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_37 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_38 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_39 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_40 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_41 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_42 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_43 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_44 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_45 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_46 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_47 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_48 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_49 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_50 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_51 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_52 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_53 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_54 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_55 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_56 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_57 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_58 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_59 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_60 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_61 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_62 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_63 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_64 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_65 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_66 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_67 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_68 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_69 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_70 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_71 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_72 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_73 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_74 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_75 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_76 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_77 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_78 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_79 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_80 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_81 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_82 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_83 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_84 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_85 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_86 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_87 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_88 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_89 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_90 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_91 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_92 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_93 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_94 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_95 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_96 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_97 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_98 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_99 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_100 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_101 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_102 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_103 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_104 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_105 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_106 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_107 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_108 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_109 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_110 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_111 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_112 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_113 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_114 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_115 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_116 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_117 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_118 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_119 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_120 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_121 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_122 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_123 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_124 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_125 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_126 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_127 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_128 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_129 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_130 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_131 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_132 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_133 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_134 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_135 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_136 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_137 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_138 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_139 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_140 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_141 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_142 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_143 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_144 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_145 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_146 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_147 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_148 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_149 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_150 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_151 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_152 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_153 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_154 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_155 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_156 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_157 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_158 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_159 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_160 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_161 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_162 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_163 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_164 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_165 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_166 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_167 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_168 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_169 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_170 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_171 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_172 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_173 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_174 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_175 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_176 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_177 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_178 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_179 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_180 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_181 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_182 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_183 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_184 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_185 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_186 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_187 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_188 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_189 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_190 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_191 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_192 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_193 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_194 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_195 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_196 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_197 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_198 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_199 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_200 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_201 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_202 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_203 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_204 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_205 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_206 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_207 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_208 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_209 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_210 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_211 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_212 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_213 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_214 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_215 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_216 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_217 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_218 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_219 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_220 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_221 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_222 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_223 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_224 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_225 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_226 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_227 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_228 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_229 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_230 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_231 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_232 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_233 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_234 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_235 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_236 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_237 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_238 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_239 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_240 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_241 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_242 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_243 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_244 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_245 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_246 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_247 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_248 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_249 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_250 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_251 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_252 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_253 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_254 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_255 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_256 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_257 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_258 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_259 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_260 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_261 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_262 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_263 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_264 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_265 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_266 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_267 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_268 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_269 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_270 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_271 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_272 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_273 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_274 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_275 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_276 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_277 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_278 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_279 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_280 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_281 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_282 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_283 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_284 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_285 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_286 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_287 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_288 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_289 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_290 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_291 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_292 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_293 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_294 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_295 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_296 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_297 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_298 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_299 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_300 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_301 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_302 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_303 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_304 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_305 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_306 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_307 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_308 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_309 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_310 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_311 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_312 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_313 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_314 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_315 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_316 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_317 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_318 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_319 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_320 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_321 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_322 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_323 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_324 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_325 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_326 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_327 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_328 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_329 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_330 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_331 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_332 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_333 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_334 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_335 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_336 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_337 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_338 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_339 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_340 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_341 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_342 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_343 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_344 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_345 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_346 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_347 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_348 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_349 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_350 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_351 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_352 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_353 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_354 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_355 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_356 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_357 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_358 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_359 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_360 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_361 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_362 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_363 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_364 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_365 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_366 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_367 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_368 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_369 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_370 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_371 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_372 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_373 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_374 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_375 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_376 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_377 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_378 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_379 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_380 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_381 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_382 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_383 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_384 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_385 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_386 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_387 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_388 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_389 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_390 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_391 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_392 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_393 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_394 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_395 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_396 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_397 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_398 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_399 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_400 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_401 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_402 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_403 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_404 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_405 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_406 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_407 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_408 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_409 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_410 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_411 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_412 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_413 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_414 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_415 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_416 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_417 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_418 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_419 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_420 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_421 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_422 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_423 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_424 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_425 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_426 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_427 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_428 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_429 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_430 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_431 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_432 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_433 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_434 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_435 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_436 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_437 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_438 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_439 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_440 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_441 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_442 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_443 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_444 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_445 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_446 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_447 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_448 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_449 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_450 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_451 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_452 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_453 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_454 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_455 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_456 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_457 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_458 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_459 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_460 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_461 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_462 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_463 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_464 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_465 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_466 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_467 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_468 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_469 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_470 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_471 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_472 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_473 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_474 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_475 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_476 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_477 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_478 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_479 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_480 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_481 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_482 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_483 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_484 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_485 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_486 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_487 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_488 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_489 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_490 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_491 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_492 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_493 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_494 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_495 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_496 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_497 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_498 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_499 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_500 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_501 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_502 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_503 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_504 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_505 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_506 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_507 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_508 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_509 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_510 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB9_511 TOP BP9 cap_cmim w=1.14u l=1.14u
XCB8_0 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_1 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_2 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_3 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_4 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_5 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_6 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_7 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_8 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_9 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_10 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_11 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_12 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_13 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_14 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_15 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_16 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_17 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_18 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_19 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_20 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_21 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_22 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_23 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_24 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_25 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_26 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_27 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_28 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_29 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_30 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_31 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_32 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_33 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_34 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_35 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_36 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_37 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_38 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_39 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_40 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_41 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_42 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_43 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_44 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_45 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_46 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_47 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_48 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_49 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_50 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_51 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_52 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_53 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_54 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_55 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_56 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_57 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_58 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_59 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_60 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_61 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_62 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_63 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_64 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_65 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_66 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_67 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_68 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_69 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_70 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_71 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_72 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_73 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_74 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_75 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_76 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_77 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_78 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_79 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_80 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_81 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_82 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_83 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_84 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_85 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_86 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_87 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_88 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_89 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_90 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_91 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_92 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_93 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_94 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_95 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_96 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_97 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_98 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_99 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_100 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_101 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_102 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_103 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_104 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_105 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_106 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_107 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_108 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_109 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_110 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_111 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_112 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_113 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_114 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_115 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_116 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_117 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_118 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_119 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_120 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_121 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_122 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_123 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_124 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_125 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_126 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_127 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_128 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_129 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_130 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_131 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_132 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_133 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_134 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_135 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_136 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_137 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_138 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_139 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_140 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_141 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_142 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_143 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_144 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_145 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_146 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_147 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_148 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_149 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_150 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_151 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_152 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_153 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_154 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_155 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_156 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_157 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_158 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_159 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_160 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_161 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_162 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_163 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_164 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_165 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_166 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_167 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_168 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_169 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_170 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_171 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_172 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_173 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_174 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_175 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_176 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_177 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_178 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_179 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_180 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_181 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_182 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_183 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_184 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_185 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_186 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_187 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_188 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_189 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_190 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_191 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_192 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_193 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_194 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_195 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_196 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_197 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_198 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_199 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_200 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_201 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_202 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_203 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_204 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_205 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_206 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_207 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_208 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_209 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_210 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_211 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_212 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_213 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_214 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_215 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_216 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_217 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_218 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_219 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_220 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_221 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_222 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_223 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_224 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_225 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_226 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_227 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_228 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_229 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_230 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_231 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_232 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_233 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_234 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_235 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_236 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_237 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_238 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_239 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_240 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_241 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_242 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_243 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_244 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_245 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_246 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_247 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_248 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_249 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_250 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_251 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_252 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_253 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_254 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB8_255 TOP BP8 cap_cmim w=1.14u l=1.14u
XCB7_0 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_1 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_2 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_3 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_4 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_5 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_6 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_7 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_8 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_9 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_10 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_11 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_12 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_13 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_14 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_15 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_16 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_17 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_18 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_19 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_20 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_21 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_22 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_23 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_24 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_25 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_26 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_27 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_28 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_29 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_30 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_31 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_32 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_33 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_34 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_35 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_36 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_37 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_38 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_39 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_40 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_41 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_42 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_43 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_44 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_45 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_46 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_47 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_48 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_49 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_50 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_51 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_52 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_53 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_54 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_55 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_56 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_57 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_58 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_59 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_60 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_61 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_62 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_63 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_64 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_65 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_66 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_67 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_68 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_69 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_70 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_71 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_72 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_73 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_74 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_75 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_76 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_77 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_78 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_79 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_80 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_81 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_82 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_83 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_84 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_85 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_86 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_87 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_88 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_89 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_90 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_91 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_92 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_93 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_94 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_95 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_96 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_97 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_98 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_99 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_100 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_101 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_102 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_103 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_104 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_105 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_106 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_107 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_108 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_109 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_110 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_111 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_112 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_113 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_114 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_115 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_116 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_117 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_118 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_119 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_120 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_121 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_122 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_123 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_124 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_125 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_126 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB7_127 TOP BP7 cap_cmim w=1.14u l=1.14u
XCB6_0 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_1 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_2 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_3 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_4 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_5 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_6 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_7 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_8 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_9 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_10 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_11 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_12 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_13 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_14 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_15 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_16 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_17 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_18 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_19 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_20 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_21 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_22 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_23 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_24 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_25 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_26 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_27 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_28 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_29 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_30 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_31 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_32 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_33 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_34 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_35 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_36 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_37 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_38 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_39 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_40 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_41 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_42 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_43 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_44 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_45 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_46 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_47 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_48 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_49 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_50 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_51 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_52 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_53 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_54 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_55 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_56 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_57 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_58 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_59 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_60 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_61 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_62 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB6_63 TOP BP6 cap_cmim w=1.14u l=1.14u
XCB5_0 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_1 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_2 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_3 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_4 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_5 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_6 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_7 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_8 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_9 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_10 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_11 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_12 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_13 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_14 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_15 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_16 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_17 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_18 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_19 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_20 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_21 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_22 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_23 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_24 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_25 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_26 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_27 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_28 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_29 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_30 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB5_31 TOP BP5 cap_cmim w=1.14u l=1.14u
XCB4_0 TOP BP4 cap_cmim w=1.14u l=1.14u
XCB4_1 TOP BP4 cap_cmim w=1.14u l=1.14u
XCB4_2 TOP BP4 cap_cmim w=1.14u l=1.14u
XCB4_3 TOP BP4 cap_cmim w=1.14u l=1.14u
XCB4_4 TOP BP4 cap_cmim w=1.14u l=1.14u
XCB4_5 TOP BP4 cap_cmim w=1.14u l=1.14u
XCB4_6 TOP BP4 cap_cmim w=1.14u l=1.14u
XCB4_7 TOP BP4 cap_cmim w=1.14u l=1.14u
XCB4_8 TOP BP4 cap_cmim w=1.14u l=1.14u
XCB4_9 TOP BP4 cap_cmim w=1.14u l=1.14u
XCB4_10 TOP BP4 cap_cmim w=1.14u l=1.14u
XCB4_11 TOP BP4 cap_cmim w=1.14u l=1.14u
XCB4_12 TOP BP4 cap_cmim w=1.14u l=1.14u
XCB4_13 TOP BP4 cap_cmim w=1.14u l=1.14u
XCB4_14 TOP BP4 cap_cmim w=1.14u l=1.14u
XCB4_15 TOP BP4 cap_cmim w=1.14u l=1.14u
XCB3_0 TOP BP3 cap_cmim w=1.14u l=1.14u
XCB3_1 TOP BP3 cap_cmim w=1.14u l=1.14u
XCB3_2 TOP BP3 cap_cmim w=1.14u l=1.14u
XCB3_3 TOP BP3 cap_cmim w=1.14u l=1.14u
XCB3_4 TOP BP3 cap_cmim w=1.14u l=1.14u
XCB3_5 TOP BP3 cap_cmim w=1.14u l=1.14u
XCB3_6 TOP BP3 cap_cmim w=1.14u l=1.14u
XCB3_7 TOP BP3 cap_cmim w=1.14u l=1.14u
XCB2_0 TOP BP2 cap_cmim w=1.14u l=1.14u
XCB2_1 TOP BP2 cap_cmim w=1.14u l=1.14u
XCB2_2 TOP BP2 cap_cmim w=1.14u l=1.14u
XCB2_3 TOP BP2 cap_cmim w=1.14u l=1.14u
XCB1_0 TOP BP1 cap_cmim w=1.14u l=1.14u
XCB1_1 TOP BP1 cap_cmim w=1.14u l=1.14u
XCB0_0 TOP BP0 cap_cmim w=1.14u l=1.14u
XCD_0 TOP BPD cap_cmim w=1.14u l=1.14u

.ends pleta_cdac
