* Toy PSP model cards with only the charge-model parameters
.model toy_nmos_psp psp103va                   type          =  +1
+ swgeo         =  1.0                         swjunasym     =  0.0                         epsroxo       =  3.9
+ toxo          =  '2e-09*toy_nmos_toxo'       toxovo        =  2e-09
+ lov           =  '20e-09 -((1-pre_layout)*5e-09 )'                                         cfrw          =  '1e-16 / ng'
+ cgbovl        =  0.0
+ lvaro         =  0.0                         lvarl         =  0.0                         lvarw         =  0.0
+ wvaro         =  0.0                         wvarl         =  0.0                         wvarw         =  0.0
+ lap           =  10e-09                      wot           =  0.0
+ dlq           =  0.0                         dwq           =  0.0

.model toy_pmos_psp psp103va                   type          =  -1
+ swgeo         =  1.0                         swjunasym     =  0.0                         epsroxo       =  3.9
+ toxo          =  '2e-09*toy_pmos_toxo'       toxovo        =  2.5e-09
+ lov           =  25e-09                      cfrw          =  '2e-16 / ng'
+ cgbovl        =  1e-17
+ lvaro         =  20e-09                      lvarl         = -0.065                       lvarw         =  0.0
+ wvaro         =  0.0                         wvarl         =  0.0                         wvarw         =  0.0
+ lap           =  10e-09                      wot           =  5e-09
+ dlq           = -10e-09                      dwq           =  5e-09
