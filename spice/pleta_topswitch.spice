* PLETA top-plate switches to VCM

.subckt pleta_topswitch TOPP TOPN VCM SMPT SMPT_N VDDA VSS

* The NMOS pair is stacked because a top plate near VSS leaves the off device
* with almost no reverse bias at ff_hot, and the stack leaks about half as
* much as a single device of the same on-resistance at ss_cold. The PMOS is
* long for the same reason at the upper end of the swing.
XNP1 TOPP SMPT STACKP VSS sg13_lv_nmos w=4u l=0.13u ng=1
XNP2 STACKP SMPT VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1
XPP TOPP SMPT_N VCM VDDA sg13_lv_pmos w=1u l=0.5u ng=1

XNN1 TOPN SMPT STACKN VSS sg13_lv_nmos w=4u l=0.13u ng=1
XNN2 STACKN SMPT VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1
XPN TOPN SMPT_N VCM VDDA sg13_lv_pmos w=1u l=0.5u ng=1

* Dummy on VCM takes up the channel charge that the stacks release towards
* VCM at the sampling instant.
XDUM VCM SMPT_N VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1

.ends pleta_topswitch
