* PLETA input sampler, one transmission gate per side onto the sampling bus

.subckt pleta_sampler VINP VINN VSP VSN SMPB SMPB_N VDDA VSS

* positive side
XNP VINP SMPB VSP VSS sg13_lv_nmos w=20u l=0.3u ng=1
XPP VINP SMPB_N VSP VDDA sg13_lv_pmos w=40u l=0.13u ng=1
XNPD VSP SMPB_N VSP VSS sg13_lv_nmos w=10u l=0.3u ng=1
XPPD VSP SMPB VSP VDDA sg13_lv_pmos w=20u l=0.13u ng=1

* negative side
XNN VINN SMPB VSN VSS sg13_lv_nmos w=20u l=0.3u ng=1
XPN VINN SMPB_N VSN VDDA sg13_lv_pmos w=40u l=0.13u ng=1
XNND VSN SMPB_N VSN VSS sg13_lv_nmos w=10u l=0.3u ng=1
XPND VSN SMPB VSN VDDA sg13_lv_pmos w=20u l=0.13u ng=1

.ends pleta_sampler
