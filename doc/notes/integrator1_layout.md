# integrator1 layout: failures met

- Ideal elements block LVS. The "wire load estimate" capacitors count as ideal elements that can't be drawn.
  Fix: they are removed from cells/integrator1.sp, cells/ota1.sp and cells/gmc.sp, so integrator2, which shares
  cells/gmc.sp and is not drawn, now simulates its transconductor's tail without a wire estimate.
- Metal3 minimum area (met3.6, m3.6). A channel track with one terminal was only a via pad long.
  Fix: every track is at least 1 um long (layout/lib.tcl, channels).
- The gain bench probes xdut.xgmc1.tail, an inner net that the extracted netlist did not name. Fix: the layout
  labels every inner net's track with its flat schematic name (xgmc1_tail, xota_ctail, sump), which Magic keeps in
  the extracted netlist. Magic refuses "/" in labels.
- Extracted finger by finger, integrator1 had 460 devices against 89 in the schematic, and the whole modulator
  took three times as long to simulate. Fix: layout/extract.tcl extracts the cell with Magic and merges the parallel
  fingers of each device into one line with M (110 devices), and the configurations simulate that netlist
  through their extracted key. signoff matches it against the schematic and compares its capacitance with its own
  extraction.
- LVS treats the generic sky130_fd_pr__res_high_po (w=1.41) and the drawn sky130_fd_pr__res_high_po_1p41 as the
  same device, so the schematic names stay as they are.
