# Flow report cases

These are cut from a run of `make flow`: the final SDC as the flow wrote it (`6_1_fill.sdc`) and the route
stage's metrics (`5_2_route.json`). The other files are edited copies, each with one change that a test names.
