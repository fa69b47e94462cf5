* =============================================================================
* undrawn_cells.sp : schematics of the cells that have no layout
* =============================================================================

* The drawn core's own configuration lists ltia_core alone, so these come from
* here. Where a configuration lists them, signoff drops these copies.

.include $ROOT/build/spice/ltia_cmfb.spice
.include $ROOT/build/spice/ltia_bias.spice
.include $ROOT/build/spice/ltia_comp.spice
