# integrator1 layout: failures met

- Ideal elements block LVS. The "wire load estimate" capacitors count as ideal elements that can't be drawn.
  Fix: they are removed from cells/integrator1.sp and cells/ota1.sp. cells/gmc.sp still has its cw1 (integrator2
  uses the same schematic), so LVS still fails on xgmc1/cw1..xgmc3/cw1 until the owner removes it. With it
  removed locally (uncommitted test), LVS matched and the extracted int1_gain ran.
- Metal3 minimum area (met3.6, m3.6). A channel track with one terminal was only a via pad long.
  Fix: every track is at least 1 um long (layout/lib.tcl, channels).
- The gain bench probes xdut.xgmc1.tail, which is an internal net with no name in the extracted netlist
  ("tail equals what?"). Fix: the layout labels each gmc tail track xgmcK_tail. Magic refuses "/" in labels.
- LVS treats the generic sky130_fd_pr__res_high_po (w=1.41) and the drawn sky130_fd_pr__res_high_po_1p41 as the
  same device, so the schematic names stay as they are.
