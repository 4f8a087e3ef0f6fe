from lorgyrotank import crossings


def test_limits_keep_the_row_that_binds_at_every_corner(tmp_path):
    """A row restricted to some corners, or held at its own temperature, must not replace the bound of a row that
    binds at every corner, in whichever file or order it comes."""
    locked = tmp_path / "limits.toml"
    locked.write_text('[[spec]]\nname = "f0_error"\nfigure = "trim.f0_error_pct"\nmax = 1.0\n'
                      '[[spec]]\nname = "function_tt"\nfigure = "tone.ring_f0_error_pct"\nmax = 1.0\ncorners = ["tt"]\n'
                      '[[spec]]\nname = "function"\nfigure = "tone.ring_f0_error_pct"\nmax = 1.0\n')
    project = tmp_path / "project.toml"
    project.write_text('[[spec]]\nname = "f0_error_hot"\nfigure = "trim.f0_error_pct"\nmax = 1.0\n'
                       'corners = ["ff_cold"]\nat = {temp = 85}\n'
                       '[[spec]]\nname = "q_hot"\nfigure = "trim.q_loaded"\nmin = 8\nmax = 20\n'
                       'corners = ["ff_cold"]\nat = {temp = 85}\n'
                       '[[spec]]\nname = "ring_typ"\nfigure = "stability_typ.envelope_ratio"\nmax = 0.99\n'
                       'corners = ["ff_cold"]\n')
    bounds = crossings.limits((locked, project))
    assert bounds["trim", "f0_error_pct"] == {"min": None, "max": 1.0, "corners": None}
    assert bounds["tone", "ring_f0_error_pct"]["corners"] is None
    assert ("trim", "q_loaded") not in bounds
    assert bounds["stability_typ", "envelope_ratio"]["corners"] == ["ff_cold"]
    assert crossings.judge(1.2, bounds["trim", "f0_error_pct"]) == "miss"


def test_limits_of_the_project_judge_f0_at_every_crossing():
    bounds = crossings.limits()
    for figure in ("f0_error_pct", "q_loaded", "noise_uvrms"):
        assert bounds["trim", figure]["corners"] is None
