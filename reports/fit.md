# Fitting R(slew, load)

`ward-stack fit --set SET --cells LIST` forms the MIS delay ratio R = d_MIS / d_SIS of every group, victim and
output edge at each point of the aligned grid, and fits R(slew, load) through those points. The same is done for
the output transition, Rtr = tr_MIS / tr_SIS. Both come from two runs at one point, the group with its aggressors
aligned and the victim alone on its reference arc. The fit writes build/fit/SET/CELL.json.

## R's domain

R is formed only at points where d_SIS is at least 10 ps and at least a share of the input slew, which the set
names (`[fit] share`, 5% in hold-signoff). Where d_SIS is small or negative, at slow slews into small loads, R has
a pole and moves by large amounts for a picosecond of d_SIS (architecture part 6, the second review's case 1), so
the early library takes the direct aligned-MIS delay there instead. The 5% share is the one that the third review
round used (finding T2).

A point between grid lines is in the domain when it passes the same rule and the four grid points around it are in
the domain. Grid points and unseen points outside the domain are listed in the fit's results with their d_SIS, and
no R is fitted there.

## Choice of model

The rule was written before the fit code that applies it. Before that, a probe read the sweep of commit 54ddbcf
(the CI build of issue 9) and compared interpolators at its unseen points, with shares of 0, 5% and 10%: this
spline, pchip and a Clough-Tocher triangulation. At a 5% share the spline missed 0.03 on 11 of 188 victims, all at
the unseen point in the last slew interval at 0.94 fF, pchip on more and the triangulation on more again. At 10%
the spline met 0.03 everywhere, but the share stays at the review's 5%, because a share chosen by the unseen points
would train on them.

The model is an interpolating tensor-product cubic spline in log slew and log load, the plan's choice (architecture
part 6). The third review round (finding T5) tried global models on a22oi_2 and nand2_8 with a coarse grid:
polynomials of degree 2 to 5 and rationals up to 3/2, fitted by least squares, missed 0.03 by 0.034 to 0.30,
while the cubic spline passed through every training point and came closest. A global regression from
scikit-learn would be of the same kind as those polynomials, so scikit-learn is not used and not installed. The
spline is the project's own code over scipy's one-dimensional cubic spline.

- Along each row of constant slew, a not-a-knot cubic spline in log load runs through the row's run of domain
  points that holds the wanted load interval. The values at the wanted load are then joined by a not-a-knot cubic
  spline in log slew, over the run of rows that each reached it. On a whole rectangle this is the bicubic
  interpolating spline.
- A run of three points gives a parabola and a run of two a straight line.
- Only the aligned grid trains the model. The unseen points never do.

The fit stores the grid's R and Rtr and the domain, which together with this rule are the model.

## Gates

Each gate takes the worst point, not the median.

- |R_fit - R_ngspice| <= 0.03 at every unseen point of the domain. A group, victim and edge that misses is left
  out of the early library and stands on signoff/pending by name with its measured error.
- Rwc of an arc (output, related pin, `when`, edge) is the least R over the groups that map to it, at the grid
  points of their domains. Rtr is the same for the output transition. Each must lie within 0.03 of the least R
  that direct ngspice runs give at the same points.

Both are `[[bench]]` commands of signoff/ward-stack.toml that simulate again with signoff's header and netlists,
outside the sweep's cache, each bounded by a `[[spec]]` row.
