# Planted lines for tests/test_brief.py: each leaves a test out of a run by one route the check
# must name (kept here, not in the test source, so the project's own suite holds none of them).
[module]
module_level = 'pytest.skip("planted", allow_module_level=True)'
import_or = 'pytest.importorskip("dulow_nokit_module")'

[conftest]
ignore_list = 'collect_ignore = ["test_other.py"]'
