* core_tank  --  tank bench around the drawn core alone
* The tank, buffer and bias stay schematic and are not cells of the drawn
* core's configuration, so this deck reads them in itself, and the bench holds
* ilfd_core alone.
.include spice/ilfd_tank.spice
.include spice/ilfd_buf.spice
.include spice/ilfd_bias.spice
.include benches/tank.sp
.end
