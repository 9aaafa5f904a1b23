# Template rules with a garbled entry: licon.1 is not a number.
set garbled_entry licon_size
set garbled_value {0.l7 "licon.1"}
