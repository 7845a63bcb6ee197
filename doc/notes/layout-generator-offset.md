# layout: a device with one gate contact is not centred on its channel

**Seen in.** `make layout` on the second floorplan (branch layout4, 2026-12-21): Magic's DRC
found metal 1 spacing errors between the loads' source contacts and their gate pads, 0.18 um
off from where the script put them.

**Cause.** The kit's generator centres a device on its bounding box. With a gate contact on one
side only, the box includes the pad and the channel moves away from it, by 0.155 um for an nfet
and 0.18 um for a pfet. The first floorplan happened to pass because its gaps were wide.

**Fix.** The script reads the diffusion's box from each generated cell once and places the cell
so that the diffusion's lower edge lands where the plan says.
