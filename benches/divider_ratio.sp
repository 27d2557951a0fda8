divider ratios and tap lag in both ranges, with the core as the tap's load
.include model_divider.inc
.end
