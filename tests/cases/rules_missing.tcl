# Template rules with an entry missing: the met1 spacing is left out.
set missing_entry met1_spacing
