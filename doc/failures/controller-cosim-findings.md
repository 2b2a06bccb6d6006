# Controller under d_cosim

- An adc_bridge with a band between in_low and in_high made its output unknown on every clock edge, and Icarus took 0-x-1 as two rising edges, so the controller made two decisions a cycle. The bridges now use one threshold at half the supply.
- Without a reset of the bounds after a valid, over or under decision, a step from a held mode could take five decisions. The bounds are now reset to 0 and 7 after every such decision.
- In the reset test, a reset held low from time zero gave no edge, so every output stayed unknown. The testbench now starts rst_n unknown and pulls it low at 1 ns.
