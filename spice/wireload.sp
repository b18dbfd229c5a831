* WIRE LOAD
* Estimated load of one local net, before layout. Doubled for the wire-load sweep.
.param cwire=0.15f
