// Step bound for a transient's fine windows. ngspice holds one step limit for a whole transient,
// so a bench gives its coarse limit in tran and this bound the step of its windows: the step
// stays at or under fine_step from fine_from on, and before it only lands on fine_from.
`include "disciplines.vams"

module polagil_step_bound(p);
    inout p;
    electrical p;
    parameter real fine_from = 0 from [0:inf);
    parameter real fine_step = 1e-9 from (0:inf);

    analog begin
        if ($abstime < fine_from)
            $bound_step(max(fine_from - $abstime, fine_step));
        else
            $bound_step(fine_step);
    end
endmodule
