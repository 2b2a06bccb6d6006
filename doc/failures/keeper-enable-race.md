# Keeper enable racing the off edge

The first cut of logic_if opened the keeper with a plain gate, en = NOT clk AND ready AND NOT off, and took late off from off AND NOT en. Three faults showed up before it held.

The controller's testbench, around the logic model of the domain, found that the clock-stop latch was made transparent by off itself, so a pd edge in the clock's high phase cut the high pulse of clk_ctrl short. The latch is now opened only by the clock's low phase, and shuts once run is low in power-down, so the running clock toggles nothing on vdd.

The keeper bench at tt (`signoff sim signoff/misdet.toml keeper --corner tt`, schematic logic_if) then caught a pd edge that met the clock's falling edge after a move from 5 to 6. The enable rose as a runt, shorter than the time the latches need to turn over, and the keeper held 7, a mix of the two modes. The request to open now sets a latch that stays set for at least the delay of a slow inverter loaded by a 7 um x 7 um MIM capacitor, so the keeper either stays shut or takes the whole mode.

At ff_hot the same edge then set that latch slowly, over about 4 ns, and late off rose while the enable was still on its way up. sleep cleared the controller, and the half-open keeper took mode 0 (two events of 33). Late off now also waits for the enable's delayed copy and for a copy of off delayed by a long nMOS (0.15 um x 2 um) and a MIM capacitor, so that sleep rises 11 ns after pd at ff_hot and 18 to 26 ns after it at ss_cold (keeper bench), once the latch has settled. Late off also needs off itself, so a pulse that ends first leaves no trace, and the keeper's request waits while sleep is high, so a mode that sleep has cleared is never taken. A pd pulse shorter than that delay closes the keeper but leaves the controller running, which the keeper bench counts as a filtered event.
