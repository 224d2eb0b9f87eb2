# A tap and, right of it, an n- and a p-diffusion whose far edge is exactly the reach the
# array places taps by (read from Magic's tech: the grow steps of ptap_reach/ntap_reach
# from the tap contact's edge): no LU.2 / LU.3.
why: diffusion exactly at the tap reach
probe: lu_reach
beyond: 0.0
expect: pass
