"""Text shared by the record scripts under bench/, which write reStructuredText into doc/."""

import subprocess


def table(lines, header, body, widths):
    lines += [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    lines.append("")


def source_state(root, sources):
    """The git blob of each source, and whether any of them differs from what is committed."""
    changed = subprocess.run(["git", "status", "--porcelain", "--", *sources], cwd=root,
                             capture_output=True, text=True).stdout.strip()
    blobs = []
    for path in sources:
        blob = subprocess.run(["git", "hash-object", path], cwd=root, capture_output=True,
                              text=True).stdout.strip() or "unknown"
        blobs.append(f"{path} (git blob {blob})")
    state = "with changes not yet committed" if changed else "as committed"
    return f"{', '.join(blobs)}, {state}"
