# Deck temperature overriding the corner

## Cause

The first ff run of the divider bench under signoff was simulated at 25 C. A `.temp 25` line in the deck comes after the `.temp` set by the tool and wins. The detector bench had the same line, and with it the ss and ff corners of both benches would run at 25 C.

## Fix

The decks carry no `.temp` line, and the corner temperature comes from signoff. Signoff refuses a deck that sets a `.temp`.
