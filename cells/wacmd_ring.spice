* STUB, not a design: ports only, to be replaced by the block owner
.subckt wacmd_ring VRING VSS CTRL VTRK B0 B1 B2 INJ O1P O1N O2P O2N O3P O3N O4P O4N SHP SHN
.ends wacmd_ring
