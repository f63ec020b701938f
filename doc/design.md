# quadgen design

`quadgen` turns a differential LO anywhere from 1 GHz to 3 GHz into I and Q outputs 90 degrees apart, from a 2.5 V supply and about 6 mA. The LO is AC coupled onto an RC-CR network, whose two arms are in quadrature at every frequency but equal in amplitude only at f0, which we centre at 2 GHz. Over the band, and with the rppd and cap_cmim corners and temperature moving f0 by roughly 20 percent either way, the bare network can be up to about 8 dB out of balance. Each arm therefore drives a current-steering VGA, and an amplitude loop (matched detectors, a comparator and an integrator) steers the two gains in opposite directions until I and Q are equal. The loop corrects amplitude only, so the phase accuracy rests on the network and on keeping everything after it identical in the I and Q paths, from the VGA input load to the mirrored layout. Emitter followers drive the 0.5 pF pin loads, and every figure is signed off after extraction over six corners and a 40-sample Monte Carlo.

## Rules for blocks not built yet

Cases S1 to S3 of "Design review findings" set rules for blocks and benches that are not built yet. Each rule stands until its block exists and a run shows that it handles the case.

The output buffer drives each sink's gate, AC coupled, from a small resistor in its own follower's collector, so that the sink current rises as the follower current falls, and the minimum follower current is checked at slow_hot. Driving the sink from the opposite output phase peaks a quarter cycle late and makes the follower cut off sooner, and any other fix must meet that case.

Besides the plain operating point, the `dc` bench solves the operating point with `vint` forced to each clamp, because the load drop and so the follower VCE follow the control. It prints the largest VCE of all the solutions as `vce_max_v`.

At the slow and cold corner crossing (ss, wcs, -40 C, 2.375 V) we run `lo` and `startup` on `quadgen`, judged by the locked limits, as well as each sub-block's shortest bench. A reference that fails to start there, or a loop that cannot correct there, then shows up as a failed row.
