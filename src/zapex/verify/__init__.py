"""Checks of written libraries on whole designs (zapex.verify.design).

The arc and path replays still live in zapex.liberty (verify, replay, paths); they move here with the issue
"One home per idea".
"""
