# Convert with mismatch

convert_typical.txt is the convert bench (the one-code staircase of both ranges) at typical on
five fixed mismatch seeds and without mismatch, from one `signoff sim ... --samples 5` run of
commit 3f02ec4 on the schematic, outside CI. Every seed gives max_error_lsb = 1: the moved codes
are narrow codes, with a few wide ones, each one code off, as the offsets of about 2 to 3 mV
sigma at typical leave about 4.7 mV minus the shift of comparator 0 (doc/notes/converter.md)
at a narrow code centre. The margins stay between 3.68 and 4.01 ns.
