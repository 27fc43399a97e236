# The resizer leaves the race nets as written: a buffer in one rail would
# be a routed offset of its own. (Instances are not marked: a marked
# instance is left out of global_connect and gets no supply.)
foreach net [get_nets {race*}] {
  set_dont_touch $net
}

# The slice's challenge lines keep their inv_4 drivers and get no buffer:
# a weak or buffered line lets the race kick C and C_N (skew transfer).
foreach net [get_nets {puf_c[0-7] puf_cn[0-7]}] {
  set_dont_touch $net
}
