* test deck
.subckt ilmrect RFP RFN VREC VSS
xrectifier RFP RFN VREC VSS rectifier
xpgood VREC VSS pgood
.ends ilmrect
xsource srcp srcn 0 rfsource amplitude=0.448 onset=10n
xmacro rfp rfn vrec 0 ilmrect
