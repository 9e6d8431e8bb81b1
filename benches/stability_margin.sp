Fielna stage stability with every return and CB-base path 1.5 times its estimate
.include cells/fielna.spice
.param l_scale=1.5
.include $ROOT/benches/stability_body.inc
.end
