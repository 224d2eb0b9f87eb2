# licon.diff_enc_dir override 0.06 (PDKMaster gives the tap value 0.12): an nfet of
# W 0.63 holds two contacts with exactly 0.06 um of diffusion above and below.
rule: licon.diff_enc_dir
value: 0.06
params: {wn: 0.63}
expect: pass
