# The resizer leaves the race nets as written: a buffer in one rail would
# be a routed offset of its own. (Instances are not marked: a marked
# instance is left out of global_connect and gets no supply.)
foreach net [get_nets {race*}] {
  set_dont_touch $net
}
