* RC trim search for a bench of a block below the modulator, on a replica of its own
.include trim_code.sp
.include ../../cells/trim_replica.spice
xtrim trim_rtop 0 trim_ctop 0 0 trim_replica
