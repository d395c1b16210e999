# Training trace reader

import pytest

from raistep import training


def trace_text(errors, code, status):
    lines = [f"trace code {k} errors {n}" for k, n in errors.items()]
    return "\n".join(["model open", *lines, f"trained_code = {code}", f"training = {status}", ""])


CLEAN_RUN = {k: (0 if 5 <= k <= 11 else 100 * (12 - k) + 7) for k in range(13)}


def test_reads_trace_code_and_status(report):
    report("reading a full trace")
    result = training.parse(trace_text(CLEAN_RUN, 8, "done"))
    assert result.code == 8
    assert result.status == "done"
    assert result.errors[0] == 1207
    assert result.errors[12] == 7
    assert [k for k, n in result.errors.items() if n == 0] == list(range(5, 12))


def test_writes_trace_and_plot(tmp_path, report):
    report("writing the trace and its plot")
    result = training.parse(trace_text(CLEAN_RUN, 8, "done"))
    training.write_trace(result, tmp_path / "trace.txt")
    rows = (tmp_path / "trace.txt").read_text().splitlines()
    assert rows[1] == "0 1207" and rows[-1] == "12 7"
    training.plot(result, tmp_path / "trace.png", "test")
    assert (tmp_path / "trace.png").stat().st_size > 1000


def test_timeout_may_stop_early(report):
    report("a timed-out training with a short trace")
    result = training.parse(trace_text({0: 12}, 0, "timeout"))
    assert result.status == "timeout" and result.code == 0


@pytest.mark.parametrize("text", [
    trace_text({k: 0 for k in range(12)}, 6, "done"),                        # code 12 missing
    trace_text(CLEAN_RUN, 8, "done").replace("trained_code = 8\n", ""),      # no code
    trace_text(CLEAN_RUN, 8, "done").replace("training = done", "training = maybe"),
    trace_text(CLEAN_RUN, 8, "done").replace("errors 7", "errors 7x"),
    trace_text(CLEAN_RUN, 8, "done").replace("trace code 3", "trace code 4"),  # repeated code
    trace_text(CLEAN_RUN, 13, "done"),
    trace_text(CLEAN_RUN, 8, "done") + "trained_code = 8\n",
    "",
])
def test_garbled_or_missing_fails(text, report):
    report("a garbled or incomplete trace must fail")
    with pytest.raises(ValueError):
        training.parse(text)
