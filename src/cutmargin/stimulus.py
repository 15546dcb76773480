# ============================================================================
#  stimulus.py   write schedules and PWL stimulus of the benches
# ============================================================================

from dataclasses import dataclass

from cutmargin import CutmarginError

# ----------------------------------------------------------------------------
#  Slot timing (ns)
# ----------------------------------------------------------------------------

# One write takes one slot. The column select rises before the write word
# line and falls after it, so that the stacked nodes settle to the bit lines
# before they reach the storage nodes.
SLOT          = 12.0
EDGE          = 0.1
PRECHARGE_OFF = 0.2
DATA_SET      = 0.4
DRIVE_ON      = 0.6
SELECT_RISE   = 1.5
WORD_RISE     = 2.5
WORD_FALL     = 6.5
SELECT_FALL   = 7.5
DRIVE_OFF     = 8.0
PRECHARGE_ON  = 8.5
SAMPLE        = 11.5


@dataclass(frozen=True)
class Write:
    row:    int
    column: int
    bit:    int
    others: str = "precharged"


# ----------------------------------------------------------------------------
#  Half-select tile
# ----------------------------------------------------------------------------

# Two rows by two columns. Rows 0 and 1 share the column lines, columns 0 and
# 1 the row lines, so each write half-selects one cell by row and one by
# column. "precharged" leaves the other column's bit lines held at VDD by its
# precharge; "complement" drives them to the complement of the data of the
# cell that the write half-selects by row.
HALFSEL_ROWS    = 2
HALFSEL_COLUMNS = 2
HALFSEL = (
    Write(0, 0, 0),
    Write(0, 1, 1),
    Write(1, 0, 1),
    Write(1, 1, 0),
    Write(0, 0, 1),
    Write(0, 0, 0, "complement"),
    Write(0, 1, 0),
    Write(1, 0, 0),
    Write(0, 0, 1),
    Write(0, 0, 0, "complement"),
    Write(1, 1, 1, "complement"),
    Write(0, 0, 1),
    Write(0, 1, 1),
    Write(1, 1, 0, "complement"),
    Write(0, 0, 0),
)

# What each write of the tile exercises, in the order of HALFSEL
HALFSEL_CASES = (
    "fill, r0c0 <- 0",
    "fill, r0c1 <- 1",
    "fill, r1c0 <- 1",
    "fill, r1c1 <- 0",
    "selected 0 to 1, row half-selected 1 held at VDD",
    "selected 1 to 0, row half-selected 1 driven to 0, column half-selected 1 under 0",
    "r0c1 <- 0",
    "r1c0 <- 0",
    "selected 0 to 1, row half-selected 0 held at VDD, column half-selected 0 under 1",
    "selected 1 to 0, row half-selected 0 driven to 1",
    "r1c1 <- 1, leaving r0c1's stacked nodes at 1",
    "stale stacked nodes on row half-selected 0",
    "r0c1 <- 1",
    "r1c1 <- 0, leaving r0c1's stacked nodes at 0",
    "stale stacked nodes on row half-selected 1",
)

# ----------------------------------------------------------------------------
#  Write-delay column
# ----------------------------------------------------------------------------

# Sixteen cells on one bit-line pair; row 15 lies farthest from the driver.
# The first write sets the far cell to 0, the next two flip it each way.
WDELAY_ROWS = 16
WDELAY_ROW  = 15
WDELAY = (
    Write(WDELAY_ROW, 0, 0),
    Write(WDELAY_ROW, 0, 1),
    Write(WDELAY_ROW, 0, 0),
)


# ----------------------------------------------------------------------------
#  Expected data
# ----------------------------------------------------------------------------

def check_schedule(writes, rows, columns):
    for number, write in enumerate(writes, start=1):
        if not (0 <= write.row < rows and 0 <= write.column < columns):
            raise CutmarginError(f"write {number} addresses row {write.row}, column {write.column}, "
                                 f"outside {rows} by {columns}")
        if write.bit not in (0, 1):
            raise CutmarginError(f"write {number} has bit {write.bit}")
        if write.others not in ("precharged", "complement"):
            raise CutmarginError(f"write {number} leaves the other columns '{write.others}'")


def expected_data(writes, rows, columns):
    """Data of every cell after each write, None where never written."""
    check_schedule(writes, rows, columns)
    data = {(row, column): None for row in range(rows) for column in range(columns)}
    after = []
    for write in writes:
        data[(write.row, write.column)] = write.bit
        after.append(dict(data))
    return after


def half_selected(write, rows, columns):
    """Cells that a write half-selects: its row's other columns, its column's other rows."""
    by_row = [(write.row, column) for column in range(columns) if column != write.column]
    by_column = [(row, write.column) for row in range(rows) if row != write.row]
    return by_row + by_column


def column_data(writes, rows, columns):
    """Bit of each column driver in each slot, or None where the column is precharged."""
    states = [dict.fromkeys([(row, column) for row in range(rows) for column in range(columns)])]
    states += expected_data(writes, rows, columns)
    slots = []
    for index, write in enumerate(writes):
        data = {}
        for column in range(columns):
            if column == write.column:
                data[column] = write.bit
            elif write.others == "complement":
                stored = states[index][(write.row, column)]
                if stored is None:
                    raise CutmarginError(f"write {index + 1} drives the complement of a cell never written")
                data[column] = 1 - stored
            else:
                data[column] = None
        slots.append(data)
    return slots


# ----------------------------------------------------------------------------
#  Piecewise-linear sources
# ----------------------------------------------------------------------------

def _level(high):
    return "{vdd}" if high else "0"


def pwl(events, stop):
    """PWL text of a logic signal: events are (time in ns, high) in time order."""
    points = [(0.0, events[0][1] if events and events[0][0] <= 0.0 else False)]
    for time, high in events:
        if time <= 0.0:
            points[0] = (0.0, high)
            continue
        if high == points[-1][1]:
            continue
        if time <= points[-1][0]:
            raise CutmarginError(f"an event at {time:g} ns falls inside the edge that ends at "
                                 f"{points[-1][0]:g} ns")
        points += [(time, points[-1][1]), (time + EDGE, high)]
    points.append((stop, points[-1][1]))
    return "PWL(" + " ".join(f"{time:g}n {_level(high)}" for time, high in points) + ")"


def slot_events(writes, rows, columns):
    """Logic events of every control line of a column-and-row bench.

    Returns {line: [(time, high), ...]} for WWL<row>, WCS<column>, PCB<column>
    (precharge gate, low to precharge), EN<column>, DBL<column> and
    DBLB<column> (driver inputs; a driver output is the complement of its
    input), and the stop time in ns.
    """
    slots = column_data(writes, rows, columns)
    events = {}

    def add(line, time, high):
        events.setdefault(line, []).append((time, high))

    for column in range(columns):
        add(f"PCB{column}", 0.0, False)
        add(f"EN{column}", 0.0, False)
        add(f"DBL{column}", 0.0, False)
        add(f"DBLB{column}", 0.0, False)
        add(f"WCS{column}", 0.0, False)
    for row in range(rows):
        add(f"WWL{row}", 0.0, False)
    for index, (write, data) in enumerate(zip(writes, slots)):
        start = index * SLOT
        for column, bit in data.items():
            if bit is None:
                continue
            add(f"PCB{column}", start + PRECHARGE_OFF, True)
            add(f"DBL{column}", start + DATA_SET, not bit)
            add(f"DBLB{column}", start + DATA_SET, bool(bit))
            add(f"EN{column}", start + DRIVE_ON, True)
            add(f"EN{column}", start + DRIVE_OFF, False)
            add(f"DBL{column}", start + DRIVE_OFF + 2 * EDGE, False)
            add(f"DBLB{column}", start + DRIVE_OFF + 2 * EDGE, False)
            add(f"PCB{column}", start + PRECHARGE_ON, False)
        add(f"WCS{write.column}", start + SELECT_RISE, True)
        add(f"WWL{write.row}", start + WORD_RISE, True)
        add(f"WWL{write.row}", start + WORD_FALL, False)
        add(f"WCS{write.column}", start + SELECT_FALL, False)
    stop = len(writes) * SLOT
    return {line: sorted(items, key=lambda item: item[0]) for line, items in events.items()}, stop


def slot_windows(writes):
    """Start, sample and end time in ns of each write's slot."""
    return [(index * SLOT, index * SLOT + SAMPLE, (index + 1) * SLOT) for index in range(len(writes))]


# ----------------------------------------------------------------------------
#  Write-and-read pattern
# ----------------------------------------------------------------------------

# A pattern run holds hundreds of operations, so its slots are shorter than
# the single-cell benches'. A read releases the precharge, raises the row's
# read word line and senses the bit lines SENSE ns after it rose. The read
# keeps the precharge on for its first 0.6 ns, since a bit line that a write
# driver has just pulled to ground needs that long to return to VDD at ss.
PATTERN_WRITE = {"slot": 2.5, "precharge_off": 0.1, "data_set": 0.15, "drive_on": 0.3, "select_rise": 0.4,
                 "word_rise": 0.6, "word_fall": 1.6, "select_fall": 1.8, "drive_off": 2.0,
                 "precharge_on": 2.2}
PATTERN_READ  = {"slot": 2.5, "precharge_off": 0.6, "word_rise": 0.8, "word_fall": 1.5, "precharge_on": 1.7}
SENSE         = 0.3


@dataclass(frozen=True)
class Read:
    row:   int
    sense: float


def pattern_events(operations, rows, columns):
    """Logic events of every line of a pattern run, its reads and its half-selected cell-writes.

    operations are ('write', row, bits) with '-' for a half-selected column,
    or ('read', row, None). Through a run of writes every column's drivers
    stay on, and a half-selected column's drivers drive the complement of
    the data its cell in the written row holds, which is the hardest case for
    the cell; where that cell holds nothing yet they drive 0. Before a read
    the drivers turn off and the precharge takes the bit lines back to VDD.
    Returns events, reads, the count of half-selected cell-writes and the
    stop time in ns.
    """
    stored = [[None] * columns for _ in range(rows)]
    events = {}

    def add(line, time, high):
        events.setdefault(line, []).append((time, high))

    for column in range(columns):
        for line in ("PCB", "EN", "DBL", "DBLB", "WCS"):
            add(f"{line}{column}", 0.0, False)
    for row in range(rows):
        add(f"WWL{row}", 0.0, False)
        add(f"WL{row}", 0.0, False)
    time, reads, half = 0.0, [], 0
    for index, (kind, row, bits) in enumerate(operations):
        if not 0 <= row < rows:
            raise CutmarginError(f"operation on row {row} outside 0 to {rows - 1}")
        if kind == "write":
            timing = PATTERN_WRITE
            if len(bits) != columns or set(bits) - set("01-") or set(bits) == {"-"}:
                raise CutmarginError(f"write '{bits}' of row {row} selects no column of {columns}")
            last = index + 1 == len(operations) or operations[index + 1][0] != "write"
            for column, bit in enumerate(bits):
                if bit == "-":
                    half += 1
                    value = 0 if stored[row][column] is None else 1 - stored[row][column]
                else:
                    value = int(bit)
                    add(f"WCS{column}", time + timing["select_rise"], True)
                    add(f"WCS{column}", time + timing["select_fall"], False)
                add(f"PCB{column}", time + timing["precharge_off"], True)
                add(f"DBL{column}", time + timing["data_set"], not value)
                add(f"DBLB{column}", time + timing["data_set"], bool(value))
                add(f"EN{column}", time + timing["drive_on"], True)
                if last:
                    add(f"EN{column}", time + timing["drive_off"], False)
                    add(f"PCB{column}", time + timing["precharge_on"], False)
            for column, bit in enumerate(bits):
                if bit != "-":
                    stored[row][column] = int(bit)
            add(f"WWL{row}", time + timing["word_rise"], True)
            add(f"WWL{row}", time + timing["word_fall"], False)
        elif kind == "read":
            timing = PATTERN_READ
            for column in range(columns):
                add(f"PCB{column}", time + timing["precharge_off"], True)
                add(f"PCB{column}", time + timing["precharge_on"], False)
            add(f"WL{row}", time + timing["word_rise"], True)
            add(f"WL{row}", time + timing["word_fall"], False)
            reads.append(Read(row, time + timing["word_rise"] + SENSE))
        else:
            raise CutmarginError(f"unknown operation '{kind}'")
        time += timing["slot"]
    return {line: sorted(items, key=lambda item: item[0]) for line, items in events.items()}, reads, half, time
