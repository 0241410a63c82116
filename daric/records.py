"""Conversion records that the benches echo into their ngspice logs.

A bench writes one block per run::

    daric_record_begin BENCH COUNT
    daric_record BENCH INDEX KIND INPUT_FF VOUT_MV
    ...
    daric_record_end BENCH

KIND names what the conversion was for (settle, startup, step, test, bus, zero, and pad_settle
and pad_zero with unequal pads). INPUT_FF is the input it was given in fF (for a bus condition,
the condition number).

A bench that measures clock edges writes a second block::

    daric_edge_begin BENCH COUNT
    daric_edge BENCH CONDITION PHASE EDGE BUS TIME_PS TRANSITION_PS
    ...
    daric_edge_end BENCH

TIME_PS is the mid-supply crossing after a reference time of the bench's own, and
TRANSITION_PS the 10 to 90 % time of that edge.

A bench that runs the control logic writes the logic's valid output for each conversion, read
where that conversion is taken::

    daric_valid_begin BENCH COUNT
    daric_valid BENCH INDEX VALID
    ...
    daric_valid_end BENCH

A bench that reads the sense nodes' common mode writes, for each conversion, the common mode
CM(inp, inn) 3 ns before ph1na releases the T switches and its step from there to where smp
falls, both in mV::

    daric_cm_begin BENCH COUNT
    daric_cm BENCH INDEX CM_MV STEP_MV
    ...
    daric_cm_end BENCH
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


def _block(text, bench, prefix, width, name):
    """Body lines of the PREFIX block of BENCH as (line number, fields), or raise RecordError."""
    begin, body_tag, end = f"{prefix}_begin", prefix, f"{prefix}_end"
    expected = None
    ended = False
    body = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0].startswith(prefix):
            continue
        tag = fields[0]
        if tag not in (begin, body_tag, end):
            raise RecordError(f"line {line_number}: unknown {name} tag '{tag}'")
        if len(fields) < 2 or fields[1] != bench:
            continue
        if tag == begin:
            if expected is not None:
                raise RecordError(f"line {line_number}: second {name} begin for {bench}")
            if len(fields) != 3:
                raise RecordError(f"line {line_number}: {name} begin line needs a count")
            count = _number(fields[2], line_number)
            if count != int(count) or count < 1:
                raise RecordError(f"line {line_number}: bad {name} count '{fields[2]}'")
            expected = int(count)
        elif tag == body_tag:
            if expected is None or ended:
                raise RecordError(f"line {line_number}: {name} outside its begin and end lines")
            if len(fields) != width:
                raise RecordError(f"line {line_number}: {name} needs {width} fields, has {len(fields)}")
            body.append((line_number, fields))
        else:
            if expected is None:
                raise RecordError(f"line {line_number}: {name} end without begin")
            ended = True

    if expected is None:
        raise RecordError(f"no {name}s for bench '{bench}'")
    if not ended:
        raise RecordError(f"{name}s for '{bench}' are truncated: no end line")
    if len(body) != expected:
        raise RecordError(f"{name}s for '{bench}' are truncated: {len(body)} of {expected}")
    return body


def _whole(text, line_number):
    value = _number(text, line_number)
    if value != int(value):
        raise RecordError(f"line {line_number}: '{text}' is not a whole number")
    return int(value)


def parse(text, bench):
    """Return the records of BENCH in TEXT, in index order, or raise RecordError."""
    records = [Record(_whole(fields[2], n), fields[3], _number(fields[4], n), _number(fields[5], n))
               for n, fields in _block(text, bench, "daric_record", 6, "record")]
    if sorted(record.index for record in records) != list(range(len(records))):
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
    return [Edge(_whole(fields[2], n), fields[3], fields[4], fields[5],
                 _number(fields[6], n), _number(fields[7], n))
            for n, fields in _block(text, bench, "daric_edge", 8, "edge record")]


def parse_valid(text, bench):
    """Return the valid flags of BENCH in TEXT as 0 or 1, in index order, or raise RecordError."""
    flags = {}
    for n, fields in _block(text, bench, "daric_valid", 4, "valid record"):
        index = _whole(fields[2], n)
        if index in flags:
            raise RecordError(f"line {n}: valid record {index} repeated")
        flag = _whole(fields[3], n)
        if flag not in (0, 1):
            raise RecordError(f"line {n}: valid is '{fields[3]}', not 0 or 1")
        flags[index] = flag
    if sorted(flags) != list(range(len(flags))):
        raise RecordError(f"valid records for '{bench}' have missing indices")
    return [flags[index] for index in range(len(flags))]


@dataclass(frozen=True)
class CommonMode:
    index: int
    cm_mv: float
    step_mv: float


def parse_cm(text, bench):
    """Return the common-mode readings of BENCH in TEXT, in index order, or raise RecordError."""
    readings = [CommonMode(_whole(fields[2], n), _number(fields[3], n), _number(fields[4], n))
                for n, fields in _block(text, bench, "daric_cm", 5, "common-mode record")]
    if sorted(reading.index for reading in readings) != list(range(len(readings))):
        raise RecordError(f"common-mode records for '{bench}' have missing or repeated indices")
    return sorted(readings, key=lambda reading: reading.index)


def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="strict") as handle:
            return handle.read()
    except UnicodeDecodeError as error:
        raise RecordError(f"{path}: not text ({error.reason})") from None


def read(path, bench):
    return parse(read_text(path), bench)


def select(records, kind):
    chosen = [record for record in records if record.kind == kind]
    if not chosen:
        raise RecordError(f"no '{kind}' conversions in the record")
    return chosen
