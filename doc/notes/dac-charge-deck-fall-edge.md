# DAC charge decks disagreeing on the falling edge

## Failure

The block deck that judged the charge rows, `benches/blocks/dac_charge.sp`, and the model's characterisation deck, `benches/model/dac.sp`, read different charges per dpm transition on the same extracted DAC. The sum of the rising and falling edges' charge at zero dump − node offset was −0.189 fC on the block deck and +0.012 fC on the model deck, at tt with the bias as a schematic (the five-unit DAC, both decks run by hand on the netlists that `signoff sim` wrote).

| deck | rise, node above | fall, node above | rise, node below | fall, node below | rise + fall at zero offset |
|---|---|---|---|---|---|
| block deck as it was | +0.492 fC | −0.901 fC | +0.725 fC | −0.693 fC | −0.189 fC |
| block deck, dpm falling at 8 us | +0.492 fC | −0.700 fC | +0.725 fC | −0.492 fC | +0.012 fC |
| model deck | +0.485 fC | −0.681 fC | +0.722 fC | −0.471 fC | +0.012 fC |

The model deck's falling edges come 63 mV and 87 mV from dump, since its dump follows vmid, and its zero-offset figure is the intercept of the line through both.

## Cause

The rising edges agreed within 0.007 fC, while both falling edges of the block deck read 0.20 fC more negative. The block deck drives dpm with `pulse(0 {vdd} 4u 5n 5n 4u 8u)`, whose width counts from the end of the rising ramp, so dpm starts to fall at 8.005 us. The deck's windows take the edge at 8 us and subtract the settled sink current before it and the source current after it, so 5 ns of sink current is counted as source current. That is 40 nA × 5 ns = 0.20 fC on every fall, and −0.10 fC on the mean per transition.

The other differences between the decks were ruled out on the same netlists. The node currents of the two decks in each settled state and in the tails after each edge agree within 0.002 nA. Before each edge the switched drains sit within 3 mV of dump in both decks. With its maximum time step at 5 ns in place of 50 ns, the model deck's zero-offset sum moves by 0.005 fC, and with 50 ns the block deck's mean moves by 0.004 fC. Once its fall starts at 8 us, the block deck, with its dump held stiff at vdd/2, agrees with the model deck, whose dump returns to the drawn divider 15 mV lower, so neither the dump's source impedance nor its level moves the zero-offset charge by more than 0.01 fC. The figures of `dac_charge.sp` in `dac-switched-drain-charge.md` and `model-dac-charge-integration.md` carry this error.

## Fix

The block deck is removed, and the rows `charge_node_above`, `charge_node_below` and `switched_drain` of `signoff/necia_dac.toml` are judged on `benches/model/dac.sp`, the deck whose results `benches/model/characterise.tcl` reads. It drives dpm through `sg13g2_buf_1` with both edges at the times its windows assume, returns the dump to `necia_midrail`, and holds the node 75 mV above and below the level that vmid has with dpm low. Each edge's charge is a line through its two measured dump − node levels, and the rows read that line at exactly 75 mV, as the model does. The bias and the divider come into that configuration's decks through its `[spice]` includes, because the model's configuration already has both in its netlist.
