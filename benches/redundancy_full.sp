KUNAR redundancy, moved sub-ADC thresholds, staircase and extremes

.include redundancy_full_input.inc
.include redundancy_body.inc
.end
