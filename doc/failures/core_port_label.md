# vss port label off its track, substrate left untied

Once only the deepest vss track was joined to the rail riser at the left of the row, the vss label stayed at the left end of all vss tracks together, which lay beyond the end of the first vss track and on no metal. LVS then found the taps, every NMOS body, the small MIM bottom plates and Rbot on a net of their own (untied_substrate) and the vss port on nothing (lvs check of the core, layout). Each port label is now placed on the left end of its own track.
