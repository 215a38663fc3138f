# Urmux layer RC
# detail_place.tcl reads setRC.tcl from the platform folder by name, so this file stands for the
# kit platform's, which LAYER_PARASITICS_FILE names.
source $::env(LAYER_PARASITICS_FILE)
