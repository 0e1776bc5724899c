swsoa known answer
.lib cornerMOSlv.lib mos_tt
.param SWSOA=1

* bulk 0.2 V above the source keeps every pair but vds under 1.6 V
VBULK bulk 0 0.2
VDOVER dover 0 1.7
VGOVER gover 0 0.85
XOVER dover gover 0 bulk sg13_lv_nmos w=1u l=0.13u
VDUNDER dunder 0 1.5
VGUNDER gunder 0 0.75
XUNDER dunder gunder 0 bulk sg13_lv_nmos w=1u l=0.13u

.control
op
.endc
.end
