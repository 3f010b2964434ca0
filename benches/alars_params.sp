* ==============================================================================
* alars_params.sp    numbers shared by the ALARS testbenches
* ==============================================================================

* Reference and code
.param vref_nom   = 1.2
.param lsb        = {vref_nom/1024}
.param vmid       = {vref_nom/2}

* Clock
.param fclk       = 240k
.param tclk       = {1/fclk}
.param tedge      = 5n

* Bridge
.param rsrc       = 500

* Bench bridge settings, each at a code centre
.param setting0   = 192
.param setting1   = 283
.param setting2   = 375
.param setting3   = 466
.param setting4   = 558
.param setting5   = 649
.param setting6   = 741
.param setting7   = 832
