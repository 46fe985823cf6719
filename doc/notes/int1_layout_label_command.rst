Magic's label command hidden by the row placer
==============================================

The row placer's procedure that labels a net on its lowest track now names the virtual grounds vgp and vgn as well as the ports, and was renamed ``rows::label``. The build then stopped with 'wrong # args: should be "label net"': inside the namespace ``rows`` the name ``label`` reaches the procedure itself before Magic's command. Calling ``::label`` instead stopped the build with an empty error message.

The procedure now calls ``magic::label``, which draws the label. If you add a procedure to the placer, give it no name of a Magic command, or call that command through ``magic::``.
