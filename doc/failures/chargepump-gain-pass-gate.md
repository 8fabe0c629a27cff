# Gain groups of the up source were held by leakage

The cp_dc bench at tt gave 148.0 uA up against 150.2 uA down at gain code 11, although the sinks and sources use the same ratios. The up gain groups were connected to vbp_up (about 0.6 V) through single PMOS pass devices whose gate-source voltage stayed below threshold. Only subthreshold current held the group gates, which settled slowly and sat off their target. We replaced each pass device with a transmission gate for both the up and the down groups. The up and down currents now agree within 0.5 % at every gain code.
