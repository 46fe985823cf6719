Start-up bench voided by an expression in alterparam
=====================================================

The first version of the start-up bench set the settled supply of the enable cycle with ``alterparam vstart={vdd}``. It ran in a hand-made deck but voided every signoff run with ``Undefined parameter [vdd]`` after ``reset``.

The fix is to give ``alterparam`` plain numbers only. The bench now switches a factor (``settled=1``) and the supply source computes ``{settled*vdd}`` itself.
