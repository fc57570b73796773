* =============================================================================
* model_header.spice    corner header of the model cases, no kit models
* =============================================================================

.temp 27
