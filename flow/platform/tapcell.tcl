# Urmux taps and endcaps
tapcell -distance 15 -tapcell_master urmux_tap -endcap_master urmux_tap
