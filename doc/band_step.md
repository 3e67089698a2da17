# Band step runs

`make band-step` runs `dllbench bandstep` outside CI at tt, ss and ff, each at -20 and 85 C (`signoff/band_step/dll_band_step.toml`). The clock path (receiver, extracted line, phase generator, driver and switch loads, other blocks schematic) runs at a 25 ns CKIN period with vc held in mid-window. The band code steps from band 1 to band 2 after 28 edges, 0.8 of a period after the last edge of band 1 was launched, and steps back 28 edges later. An edge counts as unsettled while it or any later edge of the same band lies more than 10 ps from the last edge of that band. The logic releases the loop 20 reference edges after a band step.

The table below is from the run on the tree of commit 1c090f7, where every switched-off plate is tied to its stage node by a bypass (767 CPU-s for the six runs), filled by reading each record of the run's figures.

| corner | band 1 (ns) | band 2 (ns) | first edge after the step up (ns) | unsettled edges up | first edge after the step down (ns) | unsettled edges down | return (ps) |
|---|---|---|---|---|---|---|---|
| tt, -20 C | 4.620 | 6.605 | 6.607 | 0 | 4.633 | 1 | -0.1 |
| tt, 85 C | 4.881 | 6.912 | 6.908 | 0 | 4.903 | 1 | 1.0 |
| ss, -20 C | 6.723 | 10.115 | 10.102 | 1 | 6.754 | 1 | 0.4 |
| ss, 85 C | 6.742 | 10.039 | 10.015 | 1 | 6.783 | 1 | 0.3 |
| ff, -20 C | 3.289 | 4.466 | 4.470 | 0 | 3.295 | 0 | 0.2 |
| ff, 85 C | 3.657 | 4.917 | 4.919 | 0 | 3.672 | 1 | 0.0 |

With the bypass the first edge after the step down is 5 to 41 ps slow, against 0.35 to 0.53 ns when the plate floated, and every step settles within one edge. The run below, at commit c081619 with floating plates, is kept for comparison.

| corner | band 1 (ns) | band 2 (ns) | first edge after the step up (ns) | unsettled edges up | first edge after the step down (ns) | unsettled edges down | return (ps) |
|---|---|---|---|---|---|---|---|
| tt, -20 C | 5.418 | 8.471 | 8.468 | 0 | 5.883 | 1 | 1.0 |
| tt, 85 C | 5.767 | 8.948 | 8.935 | 1 | 6.210 | 1 | 1.0 |
| ss, -20 C | 8.136 | 13.363 | 13.335 | 1 | 8.665 | 1 | 4.2 |
| ss, 85 C | 8.111 | 13.234 | 13.197 | 1 | 8.605 | 1 | 3.3 |
| ff, -20 C | 3.783 | 5.606 | 5.611 | 0 | 4.128 | 1 | 0.0 |
| ff, 85 C | 4.273 | 6.278 | 6.280 | 0 | 4.651 | 1 | 0.0 |

The step up closes a switch onto a plate that sits near ground, and its first edge is within 37 ps of the settled delay. The step down opens a switch and leaves the plate floating, and the first falling edge after it is 0.35 to 0.53 ns slow while the plate clamps through the switch junction. From the second edge on, both steps are within 10 ps, so the 20 edges that the logic waits cover every corner with 19 edges to spare.

An earlier version of the bench stepped the code a quarter period after the last edge was launched. At ss, and for band 2 at tt, that edge was still in the line, so the edge taken as settled carried the step itself. It read the step up as never settling within 28 edges and the step back as 0.43 to 0.49 ns short.
