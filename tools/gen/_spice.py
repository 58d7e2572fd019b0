"""Helpers shared by the deck generators in tools/gen (not a generator itself)."""


def wrap(head, toks, width=95):
    """head followed by toks, folded into SPICE continuation lines ('+ ') of at most width
    characters, closed with ')'."""
    out, cur = [], head
    for tok in toks:
        if len(cur) + len(tok) > width:
            out.append(cur)
            cur = "+ "
        cur += tok + " "
    out.append(cur.rstrip() + ")")
    return "\n".join(out)
