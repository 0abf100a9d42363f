// Bench helper, not part of the macro: it bounds the simulator's time step to fine_step outside
// the window from coarse_from to coarse_to, so that a deck may take coarser steps inside it, and
// leaves the step free again from fine_to on. It adds no current.
`include "disciplines.vams"

module step_bound(p);
    inout p;
    electrical p;
    parameter real fine_step = 5e-9 from (0:inf);
    parameter real coarse_from = 0 from [0:inf);
    parameter real coarse_to = 0 from [0:inf);
    parameter real fine_to = 1e9 from (0:inf);

    analog begin
        if ($abstime < coarse_from || ($abstime >= coarse_to && $abstime < fine_to))
            $bound_step(fine_step);
        I(p) <+ 0;
    end
endmodule
