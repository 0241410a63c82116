"""Conversion records that the benches echo into their ngspice logs.

A bench writes one block per run::

    daric_record_begin BENCH COUNT
    daric_record BENCH INDEX KIND INPUT_FF VOUT_MV
    ...
    daric_record_end BENCH

KIND names what the conversion was for (settle, startup, step, test, bus, zero). INPUT_FF
is the input it was given in fF (for a bus condition, the condition number).

A bench that measures clock edges writes a second block::

    daric_edge_begin BENCH COUNT
    daric_edge BENCH CONDITION PHASE EDGE BUS TIME_PS TRANSITION_PS
    ...
    daric_edge_end BENCH

TIME_PS is the mid-supply crossing after a reference time of the bench's own, and
TRANSITION_PS the 10 to 90 % time of that edge.
"""

from dataclasses import dataclass
import math


class RecordError(ValueError):
    """A record block that is missing, truncated or garbled."""


@dataclass(frozen=True)
class Record:
    index: int
    kind: str
    input_ff: float
    vout_mv: float


def _number(text, line_number):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"line {line_number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"line {line_number}: '{text}' is not a finite number")
    return value


def parse(text, bench):
    """Return the records of BENCH in TEXT, in index order, or raise RecordError."""
    expected = None
    ended = False
    records = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0].startswith("daric_record"):
            continue
        tag = fields[0]
        if len(fields) < 2 or fields[1] != bench:
            if tag in ("daric_record_begin", "daric_record", "daric_record_end"):
                continue
            raise RecordError(f"line {line_number}: unknown record tag '{tag}'")
        if tag == "daric_record_begin":
            if expected is not None:
                raise RecordError(f"line {line_number}: second begin for {bench}")
            if len(fields) != 3:
                raise RecordError(f"line {line_number}: begin line needs a count")
            count = _number(fields[2], line_number)
            if count != int(count) or count < 1:
                raise RecordError(f"line {line_number}: bad record count '{fields[2]}'")
            expected = int(count)
        elif tag == "daric_record":
            if expected is None or ended:
                raise RecordError(f"line {line_number}: record outside its begin and end lines")
            if len(fields) != 6:
                raise RecordError(f"line {line_number}: record needs 6 fields, has {len(fields)}")
            index = _number(fields[2], line_number)
            if index != int(index):
                raise RecordError(f"line {line_number}: bad index '{fields[2]}'")
            records.append(Record(int(index), fields[3],
                                  _number(fields[4], line_number),
                                  _number(fields[5], line_number)))
        elif tag == "daric_record_end":
            if expected is None:
                raise RecordError(f"line {line_number}: end without begin")
            ended = True
        else:
            raise RecordError(f"line {line_number}: unknown record tag '{tag}'")

    if expected is None:
        raise RecordError(f"no records for bench '{bench}'")
    if not ended:
        raise RecordError(f"records for '{bench}' are truncated: no end line")
    if len(records) != expected:
        raise RecordError(f"records for '{bench}' are truncated: {len(records)} of {expected}")
    indices = [record.index for record in records]
    if sorted(indices) != list(range(expected)):
        raise RecordError(f"records for '{bench}' have missing or repeated indices")
    return sorted(records, key=lambda record: record.index)


@dataclass(frozen=True)
class Edge:
    condition: int
    phase: str
    edge: str
    bus: str
    time_ps: float
    transition_ps: float


def parse_edges(text, bench):
    """Return the edge records of BENCH in TEXT, in the order written, or raise RecordError."""
    expected = None
    ended = False
    edges = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0].startswith("daric_edge"):
            continue
        tag = fields[0]
        if tag not in ("daric_edge_begin", "daric_edge", "daric_edge_end"):
            raise RecordError(f"line {line_number}: unknown edge tag '{tag}'")
        if len(fields) < 2 or fields[1] != bench:
            continue
        if tag == "daric_edge_begin":
            if expected is not None:
                raise RecordError(f"line {line_number}: second edge begin for {bench}")
            if len(fields) != 3:
                raise RecordError(f"line {line_number}: edge begin line needs a count")
            count = _number(fields[2], line_number)
            if count != int(count) or count < 1:
                raise RecordError(f"line {line_number}: bad edge count '{fields[2]}'")
            expected = int(count)
        elif tag == "daric_edge":
            if expected is None or ended:
                raise RecordError(f"line {line_number}: edge outside its begin and end lines")
            if len(fields) != 8:
                raise RecordError(f"line {line_number}: edge needs 8 fields, has {len(fields)}")
            condition = _number(fields[2], line_number)
            if condition != int(condition):
                raise RecordError(f"line {line_number}: bad condition '{fields[2]}'")
            edges.append(Edge(int(condition), fields[3], fields[4], fields[5],
                              _number(fields[6], line_number), _number(fields[7], line_number)))
        else:
            if expected is None:
                raise RecordError(f"line {line_number}: edge end without begin")
            ended = True

    if expected is None:
        raise RecordError(f"no edge records for bench '{bench}'")
    if not ended:
        raise RecordError(f"edge records for '{bench}' are truncated: no end line")
    if len(edges) != expected:
        raise RecordError(f"edge records for '{bench}' are truncated: {len(edges)} of {expected}")
    return edges


def read(path, bench):
    try:
        with open(path, encoding="utf-8", errors="strict") as handle:
            text = handle.read()
    except UnicodeDecodeError as error:
        raise RecordError(f"{path}: not text ({error.reason})") from None
    return parse(text, bench)


def select(records, kind):
    chosen = [record for record in records if record.kind == kind]
    if not chosen:
        raise RecordError(f"no '{kind}' conversions in the record")
    return chosen
