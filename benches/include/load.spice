* load sink

* The bench's current enters FEED and is mirrored out of OUT, so the load
* current falls to zero with the rail, as a subthreshold load's does.
.subckt load_sink OUT VSS FEED
xdiode FEED FEED VSS VSS sg13_lv_nmos w=8u l=2u ng=2
xsink OUT FEED VSS VSS sg13_lv_nmos w=8u l=2u ng=2
.ends load_sink
