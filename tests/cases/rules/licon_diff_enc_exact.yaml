# licon.diff_enc_dir override 0.06 (PDKMaster gives the tap value 0.12): the inverter as
# drawn has its nfet source contact (licon 0.395..0.565 x 0.295..0.465) exactly 0.06 um
# above the diffusion's lower edge (0.235) and 0.04 um from its left edge. Magic must accept it.
rule: licon.diff_enc_dir
value: 0.06
expect: pass
