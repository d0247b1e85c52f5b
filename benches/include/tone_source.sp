* -3 dBFS tone at the charge amplifier's output
vsigp srcp 0 sin({vcmin} {amp} {fin})
vsign srcn 0 sin({vcmin} {-amp} {fin})

