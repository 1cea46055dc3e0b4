* ==============================================================================
* fixture.spice  --  supply, bias, code and CML load around ilfd
* ==============================================================================
* The deck drives sp and sn, the open-circuit ends of the 50 ohm source.

.include trim/held_codes.spice
.param code  = {code_held}
.param bit0  = {code - 2*floor(code/2)}
.param bit1  = {floor(code/2) - 2*floor(code/4)}
.param bit2  = {floor(code/4)}

* ------------------------------------------------------------------------------
* Supply and bias, ramped together
* ------------------------------------------------------------------------------
* An operating point takes the dc values, a transient with uic the ramps.
Vdd     vdd     0       dc {vdd} pwl(0 0 100p {vdd})
Iref    vdd     iref    dc 500u  pwl(0 0 100p 500u)

* ------------------------------------------------------------------------------
* Trim code
* ------------------------------------------------------------------------------
Vc0     code0   0       {vdd*bit0}
Vc1     code1   0       {vdd*bit1}
Vc2     code2   0       {vdd*bit2}

* ------------------------------------------------------------------------------
* Source impedance and divider
* ------------------------------------------------------------------------------
Rsp     sp      inp     50
Rsn     sn      inn     50
Xdut    inp inn outp outn code0 code1 code2 iref vdd 0 ilfd

* ------------------------------------------------------------------------------
* Next CML stage
* ------------------------------------------------------------------------------
Vload   vdd     load    dc 0                            $ buffer tail current
XRlp    outp    load    0       rppd w=5u l=1.5u                $ 100 ohm
XRln    outn    load    0       rppd w=5u l=1.5u
XClp    outp    vdd     cparasitic c=30f                $ next stage input
XCln    outn    vdd     cparasitic c=30f

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------
* Seed 1 mV on dp. A balanced start with a differential input never leaves
* its symmetric state in simulation.
.ic v(xdut.dp)=1m
