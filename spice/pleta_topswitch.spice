* PLETA top-plate switches to VCM

.subckt pleta_topswitch TOPP TOPN VCM SMPT SMPT_N VDDA VSS

* The NMOS pair is stacked at L=0.2u. A held top plate near VSS leaves the off
* device with almost no reverse bias, and on this kit the 0.2u stack leaks
* about a third less than a 0.13u stack of the same resistance at ss_cold,
* whose higher threshold there costs width. The PMOS is long and narrow
* because its drain junction leaks into a low plate and its channel out of a
* high one at ff_hot.
XNP1 TOPP SMPT STACKP VSS sg13_lv_nmos w=1u l=0.2u ng=1
XNP2 STACKP SMPT VCM VSS sg13_lv_nmos w=1u l=0.2u ng=1
XPP TOPP SMPT_N VCM VDDA sg13_lv_pmos w=0.6u l=0.5u ng=1

XNN1 TOPN SMPT STACKN VSS sg13_lv_nmos w=1u l=0.2u ng=1
XNN2 STACKN SMPT VCM VSS sg13_lv_nmos w=1u l=0.2u ng=1
XPN TOPN SMPT_N VCM VDDA sg13_lv_pmos w=0.6u l=0.5u ng=1

* Dummy on VCM takes up the channel charge that the stacks release towards
* VCM at the sampling instant.
XDUM VCM SMPT_N VCM VSS sg13_lv_nmos w=1u l=0.2u ng=1

.ends pleta_topswitch
