# Stock power grid on a small decoder floorplan

The first floorplan of the decoder flow had a 40 um die and a 29 um core.
pdngen stopped with PDN-0185: the stock grid places met5 straps on a
27.2 um pitch from a 13.6 um offset, and the core was too short to hold
one VDD and VSS pair. The die is now 60 um square with a 49 um core, which
holds one met4 and one met5 pair.

ORFS does not rebuild a stage when config.mk changes, so the rerun with
the larger die stopped at the same step on the old floorplan. flow/run.sh
now deletes build/flow before every run.
