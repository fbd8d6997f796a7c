KUNAR redundancy, moved sub-ADC thresholds, eight inputs

.include redundancy_input.inc
.include redundancy_body.inc
.end
