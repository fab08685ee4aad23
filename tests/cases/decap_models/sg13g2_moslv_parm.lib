* cards of a small test card, in the kit's layout

.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  26.85                       swgeo         =  1.0
+ qmc           =  1.0                         lvaro         =  0.0                         lvarl         =  0.0
+ lvarw         =  0.0                         lap           =  1e-08                       wvaro         =  0.0
+ wvarl         =  0.0                         wvarw         =  0.0                         wot           =  0.0
+ dlq           = -2e-08                       dwq           =  0.0                         vfbo          = -1.0
+ stvfbo        =  0.001                       toxo          =  '2e-09*sg13g2_lv_nmos_toxo' epsroxo       =  3.9
+ nsubo         =  1e+23                       npo           =  1e+26                       npl           =  0.0
+ toxovo        =  '2e-09*sg13g2_lv_nmos_toxo' lov           =  '2e-08 -((1-pre_layout)*1e-08 )'
+ cfrw          =  '1e-16 / ng'                cfrdw         =  0.0                         cgbovl        =  0.0

.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ level         =  103.60                      tr            =  26.85                       swgeo         =  1.0
+ qmc           =  1.0                         lvaro         =  1e-07                       lvarl         =  0.0
+ lvarw         =  0.0                         lap           =  2e-08                       wvaro         =  0.0
+ wvarl         =  0.0                         wvarw         =  0.0                         wot           =  1e-08
+ dlq           = -5e-08                       dwq           =  3e-08                       vfbo          = -0.8
+ stvfbo        =  0.001                       toxo          =  '4e-09*sg13g2_lv_pmos_toxo' epsroxo       =  3.9
+ nsubo         =  1e+24                       npo           =  5e+25                       npl           = -0.106
+ toxovo        =  '6e-09*sg13g2_lv_pmos_toxo' lov           =  '3e-08 -((1-pre_layout)*1e-08 )'
+ cfrw          =  '2e-16 / ng'                cfrdw         =  0.0                         cgbovl        =  1e-17
