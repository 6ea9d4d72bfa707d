# ==============================================================================
# crossings.mk: every bench at the MIM against transistor crossings
# ==============================================================================

.PHONY: crossings

# Outside CI, a few minutes. The target exits non-zero after writing the
# document when a binding row is missed or a run gives no figure.
crossings: netlists
	tclsh tcl/crossings.tcl doc/crossings.rst
