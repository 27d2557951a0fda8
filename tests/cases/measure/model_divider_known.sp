model bench divider measurement on an ideal divider with known ratios and lags
.include model_divider_stand_in.inc
.include ../../../benches/model_divider.inc
.include deck_end.inc
.end
