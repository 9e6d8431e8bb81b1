Fielna stage stability, mu from 1 to 300 GHz at every trim code
.include cells/fielna.spice
.include $ROOT/benches/stability_body.inc
.end
