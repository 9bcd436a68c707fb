* PLETA mid-supply reference for the top plates

.subckt pleta_vcm VCM VDDA VSS

* divider, about 2 MOhm a leg
XRU VDDA VCM VSS rhigh w=0.5u l=45u b=14
XRL VCM VSS VSS rhigh w=0.5u l=45u b=14

* decoupling
XC1 VCM VSS cap_cmim w=50u l=50u
XC2 VCM VSS cap_cmim w=50u l=50u
XC3 VCM VSS cap_cmim w=50u l=50u
XC4 VCM VSS cap_cmim w=50u l=50u

.ends pleta_vcm
